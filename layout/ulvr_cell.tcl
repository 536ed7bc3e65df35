# ============================================================================
# ulvr_cell.tcl   ULVR ten-transistor cell in Magic
# ============================================================================

set out    build/layout
set width  7.0
set height 2.46
set mid    [expr {$width / 2.0}]

file mkdir $out
file delete -force $out/ulvr_cell.mag
drc off
units internal
snap internal
load ulvr_cell -silent

proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint a shape and its mirror about the cell's vertical axis.
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------

rect nwell 1.60 -0.50 [expr {$width - 1.60}] [expr {$height + 0.50}]

# n-tap on VVDD shared with the row below; the p-tap on VSS abuts the one above
pair nsubdiff     1.900 -0.250 2.320 0.465
pair nsubdiffcont 2.025 -0.085 2.195 0.085
pair psubdiff     0.350 2.130 1.190 $height
pair psubdiffcont 0.820 2.190 0.990 2.360

# ----------------------------------------------------------------------------
# Diffusion: AX, PD1, PD2 in line, PU and FB in line
# ----------------------------------------------------------------------------

pair ndiff 0.350 -0.145 0.770 0.490
pair ndiff 0.350  0.490 1.190 2.130
pair pdiff 1.900  0.465 2.320 1.150
pair pdiff 1.900  1.150 2.900 2.075

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

# wordline on AX, contacted at the cell edge
pair poly -0.165 0.140 0.900 0.390
pair poly -0.165 0.130 0.165 0.400
pair polycont -0.085 0.180 0.085 0.350

# inverter gate: PD1 and PU on one line, PD2 joined by the comb
pair poly 0.220 0.750 1.750 1.050
pair poly 1.750 0.775 [expr {$mid - 0.285}] 1.025
pair poly [expr {$mid - 0.615}] 0.650 [expr {$mid - 0.285}] 1.025
pair polycont [expr {$mid - 0.535}] 0.700 [expr {$mid - 0.365}] 0.870
pair poly 0.220 1.330 1.430 1.830
pair poly 1.280 0.750 1.430 1.830

# feedback gates share one VRET line
rect poly 1.770 1.440 [expr {$width - 1.770}] 1.790
rect polycont [expr {$mid - 0.085}] 1.530 [expr {$mid + 0.085}] 1.700
pair pfetlvt 1.900 1.440 2.900 1.790

# ----------------------------------------------------------------------------
# Diffusion contacts
# ----------------------------------------------------------------------------

pair ndiffc 0.475 -0.085 0.645 0.085
pair ndiffc 0.475  0.505 0.645 0.675
pair ndiffc 0.900  1.105 1.070 1.275
pair ndiffc 0.475  1.885 0.645 2.055
pair pdiffc 2.025  0.525 2.195 0.695
pair pdiffc 2.025  1.080 2.195 1.250
pair pdiffc 2.025  1.845 2.195 2.015

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

# BL, WL and rails
pair locali  0.395 -0.085 0.725 0.085
pair locali -0.085  0.100 0.085 1.065
pair locali  2.025 -0.165 2.195 0.775
pair locali  0.475  1.805 1.070 2.375
rect locali [expr {$mid - 0.165}] 1.530 [expr {$mid + 0.165}] 1.700

# storage node from AX and PD1 to PU and FB
pair locali 0.395 0.505 1.760 0.675
pair locali 1.590 0.505 1.760 1.250
pair locali 1.590 1.080 2.275 1.250

# stack node from PD1 and PD2 to FB
pair locali 0.820 1.105 1.420 1.275
pair locali 1.250 1.105 1.420 2.015
pair locali 1.250 1.845 2.275 2.015

# Cross coupling. Q runs straight to the right gate contact, QB passes
# under it, because a mirror-image pair of wires in one layer would cross.
rect locali 2.275 1.080 [expr {$mid + 0.535}] 1.250
rect locali [expr {$mid + 0.365}] 0.700 [expr {$mid + 0.535}] 1.250
rect locali [expr {$mid + 0.285}] 0.700 [expr {$mid + 0.615}] 0.870
rect locali [expr {$mid + 0.805}] 1.080 [expr {$width - 2.275}] 1.250
rect locali [expr {$mid + 0.805}] 0.300 [expr {$mid + 0.975}] 1.250
rect locali [expr {$mid - 0.535}] 0.300 [expr {$mid + 0.975}] 0.470
rect locali [expr {$mid - 0.535}] 0.300 [expr {$mid - 0.365}] 0.870
rect locali [expr {$mid - 0.615}] 0.700 [expr {$mid - 0.285}] 0.870

# ----------------------------------------------------------------------------
# Metal: rails and wordline in met1 rows, bitlines in met2
# ----------------------------------------------------------------------------

set left  -0.145
set right [expr {$width + 0.145}]
rect metal1 $left 0.495 $right 0.725
rect metal1 $left 0.865 $right 1.095
rect metal1 $left 1.500 $right 1.730
rect metal1 $left [expr {$height - 0.30}] $right [expr {$height + 0.30}]

pair viali  2.025 0.525 2.195 0.695
pair viali -0.085 0.895 0.085 1.065
rect viali [expr {$mid - 0.085}] 1.530 [expr {$mid + 0.085}] 1.700
pair viali  0.820 2.190 0.990 2.360

pair viali  0.475 -0.085 0.645 0.085
pair metal1 0.400 -0.160 0.720 0.160
pair via1   0.430 -0.130 0.690 0.130
pair metal2 0.430 -0.160 0.690 $height

# ----------------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
}

port_label BL   metal2 0.430 0.300 0.690 0.500 1
port_label BLB  metal2 [expr {$width - 0.690}] 0.300 [expr {$width - 0.430}] 0.500 2
port_label WL   metal1 0.900 0.865 1.200 1.095 3
port_label VVDD metal1 0.900 0.495 1.200 0.725 4
port_label VRET metal1 0.900 1.500 1.200 1.730 5
port_label VSS  metal1 0.900 [expr {$height - 0.17}] 1.200 [expr {$height + 0.17}] 6

foreach {name x y} [list Q 1.655 0.800 QB [expr {$width - 1.655}] 0.800 \
                        NL 1.295 1.600 NR [expr {$width - 1.295}] 1.600] {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center locali
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values [um 0] [um 0] [um $width] [um $height]
property FIXED_BBOX "[um 0] [um 0] [um $width] [um $height]"
gds write $out/ulvr_cell.gds
save $out/ulvr_cell

quit -noprompt

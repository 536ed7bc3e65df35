# ============================================================================
# ulvr_cell.tcl   ULVR ten-transistor cell in Magic
# ============================================================================

set width  7.0
set height 2.535
set mid    [expr {$width / 2.0}]

source layout/magic_setup.tcl
open_cell ulvr_cell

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
pair nsubdiff     1.900 -0.250 2.320 0.540
pair nsubdiffcont 2.025 -0.085 2.195 0.085
pair psubdiff     0.350 2.205 1.190 $height
pair psubdiffcont 0.820 2.265 0.990 2.435

# ----------------------------------------------------------------------------
# Diffusion: AX, PD1, PD2 in line, PU and FB in line
# ----------------------------------------------------------------------------

pair ndiff 0.350 -0.145 0.770 0.565
pair ndiff 0.350  0.565 1.190 2.205
pair pdiff 1.900  0.540 2.320 1.225
pair pdiff 1.900  1.225 2.900 2.150

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

# wordline on AX, contacted at the cell edge
pair poly -0.165 0.140 0.900 0.490
pair polycont -0.085 0.230 0.085 0.400

# inverter gate: PD1 and PU on one line, PD2 joined by the comb
pair poly 0.220 0.825 1.750 1.125
pair poly 1.750 0.850 [expr {$mid - 0.285}] 1.100
pair poly [expr {$mid - 0.615}] 0.725 [expr {$mid - 0.285}] 1.100
pair polycont [expr {$mid - 0.535}] 0.775 [expr {$mid - 0.365}] 0.945
pair poly 0.220 1.405 1.430 1.905
pair poly 1.280 0.825 1.430 1.905

# feedback gates share one VRET line
rect poly 1.770 1.515 [expr {$width - 1.770}] 1.865
rect polycont [expr {$mid - 0.085}] 1.605 [expr {$mid + 0.085}] 1.775
pair pfetlvt 1.900 1.515 2.900 1.865

# ----------------------------------------------------------------------------
# Diffusion contacts
# ----------------------------------------------------------------------------

pair ndiffc 0.475 -0.085 0.645 0.085
pair ndiffc 0.475  0.580 0.645 0.750
pair ndiffc 0.900  1.180 1.070 1.350
pair ndiffc 0.475  1.960 0.645 2.130
pair pdiffc 2.025  0.600 2.195 0.770
pair pdiffc 2.025  1.155 2.195 1.325
pair pdiffc 2.025  1.920 2.195 2.090

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

# BL, WL and rails
pair locali  0.395 -0.085 0.725 0.085
pair locali -0.085  0.150 0.085 1.140
pair locali  2.025 -0.165 2.195 0.850
pair locali  0.475  1.880 1.070 2.450
rect locali [expr {$mid - 0.165}] 1.605 [expr {$mid + 0.165}] 1.775

# storage node from AX and PD1 to PU and FB
pair locali 0.395 0.580 1.760 0.750
pair locali 1.590 0.580 1.760 1.325
pair locali 1.590 1.155 2.275 1.325

# stack node from PD1 and PD2 to FB
pair locali 0.820 1.180 1.420 1.350
pair locali 1.250 1.180 1.420 2.090
pair locali 1.250 1.920 2.275 2.090

# Cross coupling. Q runs straight to the right gate contact, QB passes
# under it, because a mirror-image pair of wires in one layer would cross.
rect locali 2.275 1.155 [expr {$mid + 0.535}] 1.325
rect locali [expr {$mid + 0.365}] 0.775 [expr {$mid + 0.535}] 1.325
rect locali [expr {$mid + 0.285}] 0.775 [expr {$mid + 0.615}] 0.945
rect locali [expr {$mid + 0.805}] 1.155 [expr {$width - 2.275}] 1.325
rect locali [expr {$mid + 0.805}] 0.375 [expr {$mid + 0.975}] 1.325
rect locali [expr {$mid - 0.535}] 0.375 [expr {$mid + 0.975}] 0.545
rect locali [expr {$mid - 0.535}] 0.375 [expr {$mid - 0.365}] 0.945
rect locali [expr {$mid - 0.615}] 0.775 [expr {$mid - 0.285}] 0.945

# ----------------------------------------------------------------------------
# Metal: rails and wordline in met1 rows, bitlines in met2
# ----------------------------------------------------------------------------

set left  -0.145
set right [expr {$width + 0.145}]
rect metal1 $left 0.570 $right 0.800
rect metal1 $left 0.940 $right 1.170
rect metal1 $left 1.575 $right 1.805
rect metal1 $left [expr {$height - 0.30}] $right [expr {$height + 0.30}]

pair viali  2.025 0.600 2.195 0.770
pair viali -0.085 0.970 0.085 1.140
rect viali [expr {$mid - 0.085}] 1.605 [expr {$mid + 0.085}] 1.775
pair viali  0.820 2.265 0.990 2.435

pair viali  0.475 -0.085 0.645 0.085
pair metal1 0.400 -0.160 0.720 0.160
pair via1   0.430 -0.130 0.690 0.130
pair metal2 0.430 -0.160 0.690 $height

# ----------------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------------

port_label BL   metal2 0.430 0.300 0.690 0.500 1
port_label BLB  metal2 [expr {$width - 0.690}] 0.300 [expr {$width - 0.430}] 0.500 2
port_label WL   metal1 0.900 0.940 1.200 1.170 3
port_label VVDD metal1 0.900 0.570 1.200 0.800 4
port_label VRET metal1 0.900 1.575 1.200 1.805 5
port_label VSS  metal1 0.900 [expr {$height - 0.17}] 1.200 [expr {$height + 0.17}] 6

foreach {name x y} [list Q 1.655 0.875 QB [expr {$width - 1.655}] 0.875 \
                        NL 1.295 1.675 NR [expr {$width - 1.295}] 1.675] {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center locali
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values [um 0] [um 0] [um $width] [um $height]
property FIXED_BBOX "[um 0] [um 0] [um $width] [um $height]"
save_cell ulvr_cell

quit -noprompt

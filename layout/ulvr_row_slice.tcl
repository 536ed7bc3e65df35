# ============================================================================
# ulvr_row_slice.tcl   row NOR and wordline driver at the row pitch
# ============================================================================

set width  12.80
set height 2.535

source layout/magic_setup.tcl
open_cell ulvr_row_slice

# Source column strapped in li to the VDD rail below or the VSS rail above
proc to_vdd {x y2} {
    rect locali $x -0.085 [expr {$x + 0.17}] $y2
    rect viali  $x -0.085 [expr {$x + 0.17}] 0.085
}
proc to_vss {x y1} {
    rect locali $x $y1 [expr {$x + 0.17}] 2.620
    rect viali  $x 2.450 [expr {$x + 0.17}] 2.620
}

# Poly contact with its li and poly pads
proc gate_contact {x y} {
    rect poly     [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect polycont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect locali   [expr {$x - 0.08}] $y [expr {$x + 0.25}] [expr {$y + 0.17}]
}

# ----------------------------------------------------------------------------
# Rails, wells and taps
# ----------------------------------------------------------------------------

# Rows are flipped in turn, so both rails, the n-well below y = 0 and both
# taps are shared with the neighbours. Device diffusion stays 0.235 um and
# gate poly 0.105 um inside each edge, half the spacing to the mirror image.
rect metal1 0 -0.24 $width 0.24
rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]

rect nwell 0.80 -0.40 12.39 1.36
rect nwell 3.66 -0.40 5.17 1.415
rect nwell 7.44 -0.40 12.39 1.415

rect nsubdiff     1.000 -0.210 2.000 0.210
rect nsubdiffcont 1.125 -0.085 1.875 0.085
rect locali       1.045 -0.085 1.955 0.085
rect viali        1.125 -0.085 1.875 0.085

rect psubdiff     1.000 2.325 2.000 2.745
rect psubdiffcont 1.125 2.450 1.875 2.620
rect locali       1.045 2.450 1.955 2.620
rect viali        1.125 2.450 1.875 2.620

# ----------------------------------------------------------------------------
# Row NOR: pFETs B then A in series, nFETs in parallel
# ----------------------------------------------------------------------------

rect pdiff 3.84 0.235 4.99 1.235
rect ndiff 3.84 1.880 4.99 2.300
foreach x {4.125 4.555} {
    rect poly $x 0.105 [expr {$x + 0.15}] 2.430
    rect pfethvt $x 0.235 [expr {$x + 0.15}] 1.235
}

rect pdiffc 3.90 0.295 4.07 1.175
rect pdiffc 4.76 0.295 4.93 1.175
rect ndiffc 3.90 1.940 4.07 2.240
rect ndiffc 4.33 1.940 4.50 2.240
rect ndiffc 4.76 1.940 4.93 2.240
to_vdd 3.90 1.255
to_vss 3.90 1.860
to_vss 4.76 1.860

# B gate led out to the left under the B stub, A gate contacted in the gap
rect poly 3.43 0.545 3.58 1.585
rect poly 3.43 1.435 4.275 1.585
gate_contact 3.42 0.625
gate_contact 4.545 1.470
rect locali 3.70 1.470 4.715 1.640
rect viali  3.42 0.625 3.59 0.795
rect viali  3.72 1.470 3.89 1.640

# RS from both drains to the first driver stage
rect locali 4.76 0.215 4.93 1.255
rect viali  4.76 0.470 4.93 1.000
rect locali 4.33 1.860 4.50 2.320
rect viali  4.33 1.940 4.50 2.110
rect metal1 4.73 0.410 4.96 2.140
rect metal1 4.27 1.910 4.96 2.140
rect metal1 4.73 1.070 5.71 1.300

# ----------------------------------------------------------------------------
# Driver first stage: pfet_01v8 in two fingers, nFET in three
# ----------------------------------------------------------------------------

rect pdiff 5.52 0.235 6.67 0.835
rect ndiff 5.52 1.700 7.10 2.300
rect poly 5.805 0.105 5.955 2.430
rect poly 6.235 0.105 6.385 2.430
rect poly 6.665 0.950 6.815 2.430
rect poly 5.805 0.950 6.815 1.100
gate_contact 5.48 1.10
rect poly 5.43 1.02 5.805 1.35
rect viali 5.48 1.10 5.65 1.27

foreach x {5.58 6.44} {
    rect pdiffc $x 0.295 [expr {$x + 0.17}] 0.775
    rect ndiffc $x 1.760 [expr {$x + 0.17}] 2.240
    to_vdd $x 0.855
    to_vss $x 1.680
}
rect pdiffc 6.01 0.295 6.18 0.775
rect ndiffc 6.01 1.760 6.18 2.240
rect ndiffc 6.87 1.760 7.04 2.240

# WLB drains joined in the gap and taken on to the output gates
rect locali 6.01 0.215 6.18 2.320
rect locali 6.87 1.300 7.04 2.320
rect locali 6.01 1.300 7.04 1.470
rect locali 6.87 1.470 7.82 1.640

# ----------------------------------------------------------------------------
# Driver output stage: ten hvt pFET fingers, four nFET fingers
# ----------------------------------------------------------------------------

# The nFETs sit under the last four gates, so the gate contact can take the
# gap above the first pFETs, which is too narrow beside an nFET.
set left 7.68
set pitch 0.43
rect pdiff [expr {$left - 0.06}] 0.235 [expr {$left + 10 * $pitch + 0.23}] 1.235
rect ndiff [expr {$left + 6 * $pitch - 0.06}] 1.800 [expr {$left + 10 * $pitch + 0.23}] 2.300
for {set finger 0} {$finger < 10} {incr finger} {
    set x [expr {$left + $finger * $pitch + 0.225}]
    set top [expr {$finger < 6 ? 1.590 : 2.430}]
    rect poly $x 0.105 [expr {$x + 0.15}] $top
    rect pfethvt $x 0.235 [expr {$x + 0.15}] 1.235
}
rect poly [expr {$left + 0.225}] 1.440 [expr {$left + 9 * $pitch + 0.375}] 1.590
gate_contact 7.90 1.47

for {set column 0} {$column <= 10} {incr column} {
    set x [expr {$left + $column * $pitch}]
    set x2 [expr {$x + 0.17}]
    rect pdiffc $x 0.295 $x2 1.175
    if {$column >= 6} {
        rect ndiffc $x 1.860 $x2 2.240
    }
    if {$column % 2 == 0} {
        to_vdd $x 1.255
        if {$column >= 6} {
            to_vss $x 1.780
        }
    } elseif {$column >= 6} {
        # WL drain on both strips
        rect locali $x 0.215 $x2 2.320
        rect viali  $x 0.440 $x2 2.070
        rect metal1 [expr {$x - 0.03}] 0.380 [expr {$x2 + 0.03}] 2.130
    } else {
        rect locali $x 0.215 $x2 1.255
        rect viali  $x 0.440 $x2 1.100
        rect metal1 [expr {$x - 0.03}] 0.380 [expr {$x2 + 0.03}] 1.170
    }
}

# WL out to the core at the right edge
rect metal1 [expr {$left + $pitch - 0.03}] 0.940 $width 1.170

# ----------------------------------------------------------------------------
# Predecoded-line stubs under the bank's met2 tracks
# ----------------------------------------------------------------------------

rect metal1 0.10 1.40 3.95 1.72
rect metal1 0.10 0.55 3.95 0.87

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label A   metal1 0.10 1.40 0.50 1.72 1
port_label B   metal1 0.10 0.55 0.50 0.87 2
port_label WL  metal1 [expr {$width - 0.30}] 0.94 $width 1.17 3
port_label VDD metal1 0.10 -0.24 0.50 0.24 4
port_label VSS metal1 0.10 [expr {$height - 0.24}] 0.50 [expr {$height + 0.24}] 5

box values [um 4.845] [um 1.60] [um 4.845] [um 1.60]
label RS center metal1

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values [um 0] [um 0] [um $width] [um $height]
property FIXED_BBOX "[um 0] [um 0] [um $width] [um $height]"
save_cell ulvr_row_slice

quit -noprompt

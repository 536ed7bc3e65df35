# ============================================================================
# ulvr_header.tcl   main header, eight hvt pFET fingers on VDDA
# ============================================================================

source layout/magic_setup.tcl
open_cell ulvr_header

# ----------------------------------------------------------------------------
# Well, diffusion and tap
# ----------------------------------------------------------------------------

# The origin is the lower left corner of the diffusion, 6.00 um left of the
# array's right edge and 4.00 um above its top in the core.
rect nwell -0.30 -0.30 4.03 4.00
rect pdiff 0.00 0.00 3.73 2.50
rect nsubdiff 0.00 3.36 3.73 3.78

# ----------------------------------------------------------------------------
# Gates: eight 2.5/0.15 fingers on one bar
# ----------------------------------------------------------------------------

for {set finger 0} {$finger < 8} {incr finger} {
    set g [expr {0.285 + 0.43 * $finger}]
    rect poly $g -0.13 [expr {$g + 0.15}] 3.00
    rect pfethvt $g 0.00 [expr {$g + 0.15}] 2.50
}
rect poly -0.80 2.73 3.445 3.00
rect poly -0.78 2.73 -0.45 3.00
rect polycont -0.70 2.78 -0.53 2.95
rect locali -0.78 2.78 -0.45 2.95
rect viali -0.70 2.78 -0.53 2.95
rect metal1 -0.76 2.72 -0.47 3.01

# ----------------------------------------------------------------------------
# Sources up to the tap, drains down to VVDD
# ----------------------------------------------------------------------------

for {set region 0} {$region < 9} {incr region} {
    set x [expr {0.06 + 0.43 * $region}]
    for {set j 0} {$j < 7} {incr j} {
        set y [expr {0.145 + 0.34 * $j}]
        rect pdiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        if {$j % 2 == 0} {
            rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    rect locali $x 0.065 [expr {$x + 0.17}] 2.435
    if {$region % 2 == 0} {
        # source on VDDA, up across the gate bar to the tap and bus
        rect metal1 [expr {$x - 0.03}] 0.085 [expr {$x + 0.20}] 3.80
        rect nsubdiffcont $x 3.485 [expr {$x + 0.17}] 3.655
        rect locali $x 3.405 [expr {$x + 0.17}] 3.735
        rect viali $x 3.485 [expr {$x + 0.17}] 3.655
    } else {
        # drain on VVDD, down to the bus and met3
        rect metal1 [expr {$x - 0.03}] -0.90 [expr {$x + 0.20}] 2.415
    }
}
rect metal1 -0.03 3.45 3.76 3.80
rect metal1 -0.03 -0.90 3.76 -0.50
foreach x {0.30 1.60 2.90} {
    rect via1 $x -0.83 [expr {$x + 0.26}] -0.57
}
rect metal2 0.20 -0.90 3.26 -0.50
foreach x {0.30 1.60 2.90} {
    rect via2 [expr {$x - 0.01}] -0.84 [expr {$x + 0.27}] -0.56
}
rect metal3 0.00 -1.60 3.73 -0.40

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label GATE metal1 -0.76 2.72 -0.47 3.01 1
port_label VDDA metal1 1.00 3.45 2.00 3.80 2
port_label VVDD metal3 1.00 -1.40 2.00 -0.60 3

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

save_cell ulvr_header

quit -noprompt

# ============================================================================
# ulvr_retsw.tcl   retention switch, nfet_01v8 2.0/0.15 with its tap
# ============================================================================

source layout/magic_setup.tcl
open_cell ulvr_retsw

# ----------------------------------------------------------------------------
# Device and tap
# ----------------------------------------------------------------------------

# The origin is the lower left corner of the diffusion, 2.20 um right of the
# array's right edge and 4.00 um above its top in the core.
rect ndiff 0.00 0.00 0.72 2.00
rect poly 0.285 -0.13 0.435 2.50
rect poly 0.195 2.40 0.525 2.77
rect polycont 0.275 2.50 0.445 2.67
rect locali 0.195 2.50 0.525 2.67
rect viali 0.275 2.50 0.445 2.67
rect metal1 0.215 2.44 0.505 2.73
rect psubdiff 1.00 0.00 1.27 2.00

foreach {x kind} {0.06 ndiffc 0.49 ndiffc 1.05 psubdiffcont} {
    for {set j 0} {$j < 5} {incr j} {
        set y [expr {0.145 + 0.34 * $j}]
        rect $kind $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        if {$j % 2 == 0} {
            rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    rect locali $x 0.065 [expr {$x + 0.17}] 1.935
}

# ----------------------------------------------------------------------------
# Straps to the core's buses
# ----------------------------------------------------------------------------

# Each landing pad lies inside the bus or strap that it meets in the core:
# the VRET bus in met2, the VVDD bus in met3 and the VSS strap in met2.
rect metal1 0.03 -3.10 0.26 1.955
rect metal1 -0.01 -3.10 0.30 -2.74
rect via1 0.015 -3.05 0.275 -2.79
rect metal2 -0.01 -3.10 0.30 -2.74

rect metal1 0.46 -2.20 0.69 1.955
rect metal1 0.42 -2.20 0.73 -1.84
rect via1 0.445 -2.15 0.705 -1.89
rect metal2 0.39 -2.23 0.76 -1.81
rect via2 0.435 -2.16 0.715 -1.88
rect metal3 0.30 -2.50 0.85 -1.55

rect metal1 0.99 0.045 1.28 1.955
rect via1 1.005 1.00 1.265 1.26
rect metal2 1.00 0.95 1.40 1.31

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label GATE metal1 0.215 2.44 0.505 2.73 1
port_label VRET metal2 -0.01 -3.10 0.30 -2.74 2
port_label VVDD metal3 0.30 -2.50 0.85 -1.55 3
port_label VSS  metal2 1.00 0.95 1.40 1.31 4

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

save_cell ulvr_retsw

quit -noprompt

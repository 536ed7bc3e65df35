# ============================================================================
# pins.tcl   fixed pins of the always-on block, matched to the top's straps
# ============================================================================
# The top places this block with its lower left corner at (-102, -96) in the
# bank's coordinates (layout/ulvr16x16.tcl). The registered outputs and the
# access handshake leave by the top edge for the top's channel bus; the
# macro's inputs and RDY enter by the bottom edge, straight from the macro's
# own pins below.

source $::env(ULVR_COMMON_DIR)/pins_common.tcl

set pitch 2.20

# top edge: 25 pins from x = 3.8
set top_pins {PARK SLEEP ACCESS WRITE_ACCESS CLEAR_B AR[3] AR[2] AR[1] AR[0]}
for {set bit 15} {$bit >= 0} {incr bit -1} { lappend top_pins "DR\[$bit\]" }
set x 3.80
foreach name $top_pins {
    edge_pin top $name $x
    set x [expr {$x + $pitch}]
}

# bottom edge: 26 pins from x = 2.70
set bottom_pins {RDY RSTN RET CLK EN WE A[3] A[2] A[1] A[0]}
for {set bit 15} {$bit >= 0} {incr bit -1} { lappend bottom_pins "D\[$bit\]" }
set x 2.70
foreach name $bottom_pins {
    edge_pin bottom $name $x
    set x [expr {$x + $pitch}]
}

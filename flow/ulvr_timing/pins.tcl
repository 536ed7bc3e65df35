# ============================================================================
# pins.tcl   fixed pins of the timing block, matched to the top's straps
# ============================================================================
# The top places this block with its lower left corner at (-40, -88) in the
# bank's coordinates (layout/ulvr16x16.tcl). WLEN, SAE, PARK, WREN and PREB
# sit straight below the bank's pins of the same name, so each joins by one
# metal2 strap; the rest meet the top's channel bus. CLK enters from below.

source $::env(ULVR_COMMON_DIR)/pins_common.tcl

# top edge, x in the block
edge_pin top ACCESS       10.000
edge_pin top WRITE_ACCESS 12.000
edge_pin top CLEAR_B      14.000
edge_pin top WLEN         33.115
edge_pin top SAE          37.400
edge_pin top PARK         38.000
edge_pin top WREN         38.600
edge_pin top PREB         39.200

# bottom edge
edge_pin bottom CLK       21.000

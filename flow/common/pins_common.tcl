# ============================================================================
# pins_common.tcl   a block's pin on its top or bottom edge, on metal2
# ============================================================================
# Each pin is 0.28 um wide and 0.80 um long, with its centre at x in the
# block and its outer end on the die's edge.

proc edge_pin {edge name x} {
    set die [[ord::get_db_block] getDieArea]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    if {$edge eq "top"} {
        set y [expr {[$die yMax] / double($dbu) - 0.40}]
    } elseif {$edge eq "bottom"} {
        set y [expr {[$die yMin] / double($dbu) + 0.40}]
    } else {
        error "edge_pin: no edge $edge"
    }
    if {[[ord::get_db_block] findBTerm $name] eq "NULL"} {
        error "edge_pin: no pin $name"
    }
    place_pin -pin_name $name -layer met2 -location [list $x $y] -pin_size {0.28 0.80}
}

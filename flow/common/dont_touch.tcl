# ============================================================================
# dont_touch.tcl   keep the hand-placed timing cells and nets
# ============================================================================

if {![info exists ::env(ULVR_DONT_TOUCH)] || [llength $::env(ULVR_DONT_TOUCH)] == 0} {
    error "dont_touch: ULVR_DONT_TOUCH names no instance"
}

foreach name $::env(ULVR_DONT_TOUCH) {
    set instance [[ord::get_db_block] findInst $name]
    if {$instance eq "NULL"} {
        error "dont_touch: no instance $name"
    }
    $instance setDoNotTouch 1

    foreach term [$instance getITerms] {
        set net [$term getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
        $net setDoNotTouch 1
    }
}

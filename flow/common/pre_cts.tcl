# ============================================================================
# pre_cts.tcl   free the clock gates for the tree builder
# ============================================================================

source [file join [file dirname [info script]] padding.tcl]

# The tree builder moves the clock pin of every sink onto its buffers and
# fails on a kept instance, so the clock gates are released for this step
# alone. post_cts.tcl marks them again before any repair.
foreach name $::env(ULVR_DONT_TOUCH) {
    set instance [[ord::get_db_block] findInst $name]
    if {$instance ne "NULL" && [string match *__dlclkp_* [[$instance getMaster] getName]]} {
        $instance setDoNotTouch 0
    }
}

# ============================================================================
# post_cts.tcl   port delays against the built tree, then repair
# ============================================================================

source [file join [file dirname [info script]] dont_touch.tcl]

set ::clock_tree_built 1
source $::env(ULVR_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

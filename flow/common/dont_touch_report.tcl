# ============================================================================
# dont_touch_report.tcl   count kept delay cells and clock gates
# ============================================================================

set delays 0
set gates  0
foreach instance [[ord::get_db_block] getInsts] {
    if {![$instance isDoNotTouch]} continue
    set master [[$instance getMaster] getName]
    if {[regexp {^sky130_fd_sc_hd__s?dlclkp_\d+$} $master]} {
        incr gates
    } elseif {[regexp {^sky130_fd_sc_hd__(clkdlybuf4s\d+|dlygate4sd\d+|dlymetal6s\d+s|buf|clkbuf)_\d+$} $master]} {
        incr delays
    }
}

set report [open $::env(REPORTS_DIR)/6_dont_touch.rpt w]
puts $report "dont_touch_delay_cells = $delays"
puts $report "dont_touch_clock_gates = $gates"
close $report

# ============================================================================
# final_sta.tcl   routed block timing at one corner
# ============================================================================

foreach name {ULVR_DESIGN ULVR_CORNER ULVR_LIB ULVR_NETLIST ULVR_SPEF ULVR_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "final_sta: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_liberty $::env(ULVR_LIB)
read_verilog $::env(ULVR_NETLIST)
link_design $::env(ULVR_DESIGN)
read_spef $::env(ULVR_SPEF)

# The SDC sets port loads, which are only timed right once the SPEF is read
# again after them.
set ::clock_tree_built 1
read_sdc $::env(ULVR_SDC)
read_spef $::env(ULVR_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

# A driver with no load, such as the tree's dummy load cell or an unused tie
# output, has no net in the SPEF and is no fault. Any other unannotated
# driver, a port among them, is counted.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation

set loaded 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
        incr loaded
        continue
    }
    set net [$pin net]
    if {$net eq "NULL"} continue
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0
        || [llength [get_ports -quiet -of_objects $net]] > 0} {
        incr loaded
    }
}

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "corner = $::env(ULVR_CORNER)"
puts "unannotated_loaded_drivers = $loaded"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
exit 0

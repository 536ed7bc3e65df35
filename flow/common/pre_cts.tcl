# ============================================================================
# pre_cts.tcl   clocks stay as the netlist drives them
# ============================================================================

source [file join [file dirname [info script]] padding.tcl]

# No clock tree is built. Each block is under 60 um across and its clocks are
# driven as the netlist has them (the register clock gate straight onto its
# flip-flops). A tree would only add latency ahead of the input registers,
# paid for with hold buffers on every input, and the tree builder fails on a
# kept clock gate or net.
if {![info exists ::env(ULVR_CLOCK_NETS)] || [llength $::env(ULVR_CLOCK_NETS)] == 0} {
    error "pre_cts: ULVR_CLOCK_NETS names no net"
}
foreach name $::env(ULVR_CLOCK_NETS) {
    if {[[ord::get_db_block] findNet $name] eq "NULL"} {
        error "pre_cts: no clock net $name"
    }
}
set_cts_config -skip_nets $::env(ULVR_CLOCK_NETS)

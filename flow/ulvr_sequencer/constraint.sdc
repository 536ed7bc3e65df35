# ============================================================================
# constraint.sdc   sequencer clock, ports and derates
# ============================================================================

current_design ulvr_sequencer
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# park drives the 32 park nFETs of the precharge row, an inv_2 and an a211o_4
# (about 35 fF) plus the wire across 16 columns. rdy drives the access gates
# and the macro pin, sleep the input inverter of the switch driver.

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {ret rstn}]

set_load 0.050 [get_ports park]
set_load 0.020 [get_ports rdy]
set_load 0.010 [get_ports sleep]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
# Delays count from the mean clock arrival at the registers once the tree is
# built. ret leaves a kit flip-flop on the same clock: 2.0 ns covers its
# clock-to-Q at the slow corner and the wire, and 0.1 ns is its fastest
# clock-to-Q less 0.1 ns of skew between the two trees. The outputs are
# taken by a gate and a flip-flop or clock gate of the macro's control on the
# next edge (4.0 ns), and must hold for 0.3 ns after the edge because those
# registers sit behind a dlclkp clock gate.

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max  2.0 [get_ports ret]
set_input_delay  {*}$outside -min  0.1 [get_ports ret]
set_output_delay {*}$outside -max  4.0 [get_ports {rdy park sleep}]
set_output_delay {*}$outside -min -0.3 [get_ports {rdy park sleep}]

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------
# rstn only clears the two-stage synchroniser, so its release is bounded to
# one period and takes no hold check.

set_max_delay -ignore_clock_latency $clk_period -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

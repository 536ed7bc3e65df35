# ============================================================================
# constraint.sdc   always-on block clock, ports and derates
# ============================================================================

current_design ulvr_aon
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports CLK]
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
# PARK drives the 32 park nFETs of the precharge row and the park inverter
# and a211o_4 of the timing block (about 35 fF) plus the wire across 16
# columns. RDY drives the macro pin, SLEEP the input inverter of the switch
# driver. AR goes 40 um to the predecoders, DR up the data bus to the far
# column, and ACCESS and WRITE_ACCESS to the gates of the timing block.
# CLEAR_B comes from an and2b_1 of the timing block.

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [get_ports {RET RSTN EN WE A[*] D[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2b_1  -pin X [get_ports CLEAR_B]

set_load 0.050 [get_ports PARK]
set_load 0.020 [get_ports RDY]
set_load 0.030 [get_ports SLEEP]
set_load 0.015 [get_ports {AR[*] ACCESS WRITE_ACCESS}]
set_load 0.030 [get_ports DR[*]]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
# The macro inputs count from CLK at the pin. They change 0.15 ns after an
# edge at the earliest and are given half the period to settle. RDY, PARK
# and SLEEP are taken by a gate, a flip-flop or a clock gate on the next
# edge (4.0 ns) and must hold for 0.3 ns after it, because those sit behind
# a dlclkp clock gate. The registered outputs start the access and must
# settle within 3.0 ns of the edge.

set inputs [get_ports {RET EN WE A[*] D[*]}]
set outputs [get_ports {AR[*] DR[*] ACCESS WRITE_ACCESS}]

set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min 0.15 $inputs
set_output_delay -clock clk -max [expr {$clk_period - 3.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set outside [at_mean_arrival clk]

set_output_delay {*}$outside -max  4.0 [get_ports {RDY PARK SLEEP}]
set_output_delay {*}$outside -min -0.3 [get_ports {RDY PARK SLEEP}]

# ----------------------------------------------------------------------------
# Asynchronous clears
# ----------------------------------------------------------------------------
# RSTN only clears the two-stage synchroniser, so its release is bounded to
# one period and takes no hold check. CLEAR_B rises from 0.6 to 1.2 ns after
# the falling edge, when the clear pulse of the timing block ends.

set_max_delay -ignore_clock_latency $clk_period -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

set_input_delay -clock clk -clock_fall -max 2.0 [get_ports CLEAR_B]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports CLEAR_B]

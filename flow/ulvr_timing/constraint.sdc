# ============================================================================
# constraint.sdc   access timing clock, ports and derates
# ============================================================================

current_design ulvr_timing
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

# The control clock reaches gates only, no register, and shapes the access
# timing with ACCESS. It stops at its clock gate, so that no gating check
# is inferred where it meets ACCESS in the enable gates.
set_sense -type clock -stop_propagation [get_pins clkctl/GCLK]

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
# PARK, ACCESS and WRITE_ACCESS come from flip-flops of the always-on block.
# PREB drives the 48 precharge and equalise pFETs of the 16 columns, SAE the
# 16 sense amplifier tails and WREN the 16 write drivers, each with a wire
# across the bank. WLEN drives one predecoder input and the SAE delay chain,
# CLEAR_B the resets of the two access registers.

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1  -pin Q [get_ports {PARK ACCESS WRITE_ACCESS}]

set_load 0.120 [get_ports PREB]
set_load 0.060 [get_ports SAE]
set_load 0.050 [get_ports WREN]
set_load 0.015 [get_ports WLEN]
set_load 0.010 [get_ports CLEAR_B]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
# The inputs leave flip-flops of the always-on block on the same clock pin.
# 2.0 ns covers the clock gate, clock-to-Q at the slow corner and the wire
# between the blocks, and 0.1 ns is the fastest clock-to-Q less the skew
# between the two blocks. The outputs are self-timed from the clock and are
# judged on the macro, so they carry loads but no port delays.

set_input_delay -clock clk -max 2.0 [get_ports {PARK ACCESS WRITE_ACCESS}]
set_input_delay -clock clk -min 0.1 [get_ports {PARK ACCESS WRITE_ACCESS}]

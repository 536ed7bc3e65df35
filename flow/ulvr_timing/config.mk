# ============================================================================
# config.mk   access timing block on the stock sky130hd flow
# ============================================================================

ULVR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = ulvr_timing
export DESIGN_NICKNAME    = ulvr_timing
export VERILOG_FILES      = $(ULVR_FLOW_DIR)/../../rtl/ulvr_timing.sv

# Every cell of the block sits on a self-timed path from the control clock,
# which the flow treats as a clock network and would clone or resize, so the
# block is placed and routed as written.
export ULVR_DONT_TOUCH    = parkinv clkctl clkdly1 clkdly2 clear clearsae \
                            preb wlennand wlen wrennand wren \
                            wlendly1 wlendly2 sae

# Clock nets left without a tree
export ULVR_CLOCK_NETS    = CLK clk_ctl

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core must be about 29 um each way to hold a VDD and a VSS strap of the
# stock grid on met4 and met5, which sets its size rather than the cells do.

export DIE_AREA           = 0 0 42 42
export CORE_AREA          = 5 5 37 37
export PLACE_DENSITY      = 0.40

include $(ULVR_FLOW_DIR)/../common/config.mk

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

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core must hold two met4 and met5 straps of the stock grid (27 um pitch),
# which sets its size rather than the cells do.

export DIE_AREA           = 0 0 55 55
export CORE_AREA          = 5 5 50 50
export PLACE_DENSITY      = 0.40

include $(ULVR_FLOW_DIR)/../common/config.mk

# ============================================================================
# config.mk   always-on block on the stock sky130hd flow
# ============================================================================

ULVR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = ulvr_aon
export DESIGN_NICKNAME    = ulvr_aon
export VERILOG_FILES      = $(ULVR_FLOW_DIR)/../../rtl/ulvr_sequencer.sv \
                            $(ULVR_FLOW_DIR)/../../rtl/ulvr_aon.sv

# Register clock gate
export ULVR_DONT_TOUCH    = clkreg

# Clock nets left without a tree
export ULVR_CLOCK_NETS    = CLK clk_reg

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The hold buffers on the inputs fill about a quarter of the cell area.

export DIE_AREA           = 0 0 60 50
export CORE_AREA          = 5 5 55 45
export PLACE_DENSITY      = 0.65

include $(ULVR_FLOW_DIR)/../common/config.mk

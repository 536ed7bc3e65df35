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

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core must hold two met4 and met5 straps of the stock grid (27 um pitch).

export DIE_AREA           = 0 0 70 55
export CORE_AREA          = 5 5 65 50
export PLACE_DENSITY      = 0.50

include $(ULVR_FLOW_DIR)/../common/config.mk

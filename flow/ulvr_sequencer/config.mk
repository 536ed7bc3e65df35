# ============================================================================
# config.mk   sequencer on the stock sky130hd flow
# ============================================================================

ULVR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ULVR_ROOT     := $(abspath $(ULVR_FLOW_DIR)/../..)
ULVR_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = ulvr_sequencer
export DESIGN_NICKNAME    = ulvr_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ULVR_ROOT)/rtl/ulvr_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ULVR_FLOW_DIR)/constraint.sdc

# The cts stage erases SDC_FILE before POST_CTS_TCL runs, so the hook reads
# the constraints under a name of its own.
export ULVR_SDC_FILE      = $(ULVR_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The macro runs from 0 to 70 C and 1.62 to 1.98 V. Of the kit's views, the
# slow one at 1.60 V and -40 C gave less setup slack than the one at 100 C,
# and the fast one at 1.95 V and -40 C less hold slack than the one at 100 C.
# The kit has no 1.98 V view, so the fast corner sits 30 mV under the top
# supply.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(ULVR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(ULVR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core must hold two met4 and met5 straps of the stock grid (27 um pitch).

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10 10 50 50
export PLACE_DENSITY      = 0.40

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# Repair after the tree runs from the hook, once the port delays have been
# set again against the built tree.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ULVR_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.10
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Legalisation
# ----------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL             = $(ULVR_FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ULVR_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(ULVR_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(ULVR_FLOW_DIR)/padding.tcl

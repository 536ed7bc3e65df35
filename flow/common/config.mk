# ============================================================================
# config.mk   settings shared by the standard-cell blocks
# ============================================================================

export ULVR_COMMON_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ULVR_LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM           = sky130hd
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
# Pins
# ----------------------------------------------------------------------------
# Every pin is placed at the position that the top's straps expect, in the
# block's own pins.tcl; the pin placer then has none left to move.

export IO_CONSTRAINTS     = $(ULVR_FLOW_DIR)/pins.tcl

# ----------------------------------------------------------------------------
# Hand-placed timing cells
# ----------------------------------------------------------------------------
# Timing-driven placement and repair remove buffer-function cells, the delay
# cells among them, so the instances named in ULVR_DONT_TOUCH and their nets
# are marked before the first repair in the floorplan stage and again before
# global placement. Port buffers would add delay to the self-timed outputs,
# so none are inserted.

export PRE_FLOORPLAN_TCL     = $(ULVR_COMMON_DIR)/dont_touch.tcl
export PRE_GLOBAL_PLACE_TCL  = $(ULVR_COMMON_DIR)/dont_touch.tcl
export POST_FINAL_REPORT_TCL = $(ULVR_COMMON_DIR)/dont_touch_report.tcl
export DONT_BUFFER_PORTS     = 1

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# The kit's model of the 0.42/0.5 um hvt pFET in dlygate4sd3_1 has an
# invalid bin at ss, and each hold buffer of that kind drew 70 nA at ss_cold
# 0 C, 1.9 uA in all, so hold repair takes other delay cells.

export DONT_USE_CELLS    += sky130_fd_sc_hd__dlygate4sd3_1

# Repair after the clock stage runs from the hook, once the port delays have
# been set again against the propagated clocks.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ULVR_COMMON_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.10
export TNS_END_PERCENT        = 100

# ----------------------------------------------------------------------------
# Legalisation
# ----------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL             = $(ULVR_COMMON_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ULVR_COMMON_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(ULVR_COMMON_DIR)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(ULVR_COMMON_DIR)/padding.tcl

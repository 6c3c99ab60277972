# ------------------------------------------------------------------------------
# config.mk  ORFS settings of the rotation encoder
# ------------------------------------------------------------------------------
ROTATOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROTATOR_ROOT := $(abspath $(ROTATOR_FLOW)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME   = samos_rotator
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(ROTATOR_ROOT)/rtl/samos_rotator.sv
export SDC_FILE      = $(ROTATOR_FLOW)/constraint.sdc
export ROTATOR_SDC   = $(ROTATOR_FLOW)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.10

# ------------------------------------------------------------------------------
# Synthesis and floorplan
# ------------------------------------------------------------------------------
export ABC_AREA         = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(ROTATOR_FLOW)/tracks.tcl
export FASTROUTE_TCL    = $(ROTATOR_FLOW)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, at the leaves and the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# The flow's own repair after the tree still sees the budgets of the ideal
# clock. It is skipped and run again in the hook once the SDC is re-read.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROTATOR_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES  = 1

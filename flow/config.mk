# ORFS design configuration for the trim logic on IHP SG13G2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sutmix_trim
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sutmix_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# work folders
export WORK_HOME = $(PROJECT_DIR)/build/flow
export FLOW_VARIANT = base

# CI has 2 cores and sign-off runs other jobs beside the flow.
export NUM_CORES := $(shell n=$$(nproc); echo $$(( n < 2 ? n : 2 )))
export OR_SEED = 42

# floorplan
export CORE_UTILIZATION = 30

# The platform's tracks miss the cell grid, and routing took three times as long
# on them. FASTROUTE_TCL is emptied so that ORFS applies ROUTING_LAYER_ADJUSTMENT
# in place of the platform's 0.05.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

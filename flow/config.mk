export DESIGN_NAME     = gigdq_logic
export DESIGN_NICKNAME = gigdq_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the clock tree step; flow/cts.tcl reads it under this name
export GIGDQ_SDC          = $(FLOW_DIR)/constraint.sdc

# both corners repaired and timed
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.55

export SETUP_SLACK_MARGIN = 0.20
export HOLD_SLACK_MARGIN  = 0.10

# Liberty's fanout limit of 8 binds the tree's leaves; the root needs buffers along its run
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_DIR)/cts.tcl

# repaired once, after the tree (flow/cts.tcl); the repair after global routing is skipped
export SKIP_INCREMENTAL_REPAIR = 1

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# the router takes the access points that global routing found and saved (5_1_grt.odb)
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 \
  -no_pin_access

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 1
export OR_SEED    = 1

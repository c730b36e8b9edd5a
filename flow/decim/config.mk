DECIM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECIM_ROOT := $(abspath $(DECIM_DIR)/../..)

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = decim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECIM_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE = $(DECIM_DIR)/constraint.sdc
export DECIM_SDC = $(SDC_FILE)

# timing at both ends of the dvdd range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# clock tree: the Liberty fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the SDC read again so port budgets see the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIM_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing on tracks that match the cell grid
export MAKE_TRACKS = $(DECIM_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DECIM_DIR)/fastroute.tcl

# decaps are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the final report also gives each corner's worst slack
export POST_FINAL_REPORT_TCL = $(DECIM_DIR)/corner_slack.tcl

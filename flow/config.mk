export DESIGN_NAME = trim_search
export PLATFORM    = ihp-sg13g2
export NUM_CORES  ?= 2

SEARCH_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(SEARCH_FLOW_DIR)/../rtl/trim_search.sv)
export SDC_FILE      = $(SEARCH_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair at both Liberty corners that the timing script judges.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS = $(SEARCH_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEARCH_FLOW_DIR)/fastroute.tcl

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = abord_seq
export DESIGN_NICKNAME = abord_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/abord_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/abord_seq.sdc

# corners
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# filler cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

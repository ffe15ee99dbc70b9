export DESIGN_NAME = mash111
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/mash111.sv
export SDC_FILE = $(FLOW_DIR)/mash111.sdc
# the later stages unset SDC_FILE, so clock.tcl finds the constraints here
export MASH_SDC = $(FLOW_DIR)/mash111.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the library, repaired at both
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 holds for clock buffers too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# pins on the top and bottom edges only: on the sides, metal3 pins met the
# via stacks from each cell rail up to the power ring
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# decap cells break the rules when placed after routing, so decap.tcl places
# them and these before it, and the stock step after routing finds no gap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal density fill after routing, with the settings of fill.json
export USE_FILL = 1

export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/clock.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/decap.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cacus_logic
export DESIGN_NICKNAME = cacus_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cacus_logic.sv $(FLOW_DIR)/../rtl/cacus_dither.sv \
	$(FLOW_DIR)/../rtl/cacus_sinc3.sv
export SDC_FILE = $(FLOW_DIR)/cacus_logic.sdc

# the post-cts hook sources the sdc again, and the flow unsets SDC_FILE by then
export LOGIC_SDC = $(SDC_FILE)

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6

# clock tree within the liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with port budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decaps left out, so fill can go in before detailed routing without violations
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

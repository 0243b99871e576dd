export DESIGN_NAME = ldo_trim
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ldo_trim.sv
export SYNTH_HDL_FRONTEND = slang

# run.sh names the SDC, which the flow bench writes with measured pin loads
export SDC_FILE ?= $(DESIGN_DIR)/ldo_trim.sdc

# timing and repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells carry Metal1 inside their outline, and the fill goes in after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DESIGN_NAME = iadc_logic
export PLATFORM = ihp-sg13g2

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(LOGIC_FLOW_DIR)/../rtl/iadc_logic.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/iadc_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# CORNERS
# Repair against both Liberty corners at once, because the stock flow repairs only one otherwise.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

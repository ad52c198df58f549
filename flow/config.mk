# Sequencer flow settings

WIGSA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = wigsa_seq
export DESIGN_NICKNAME = wigsa_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WIGSA_FLOW)/../rtl/wigsa_seq.sv
export SDC_FILE = $(WIGSA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 holds on the clock tree too, so leaves get at most
# 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so tracks are made on the cell pitch.
export MAKE_TRACKS = $(WIGSA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(WIGSA_FLOW)/fastroute.tcl

# Fill
# Decap cells are left out, and the fill is placed before detailed routing so that the
# router sees it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(WIGSA_FLOW)/fill.tcl

# Report each corner's worst slack after the final extraction
export POST_FINAL_REPORT_TCL = $(WIGSA_FLOW)/corner_slack.tcl

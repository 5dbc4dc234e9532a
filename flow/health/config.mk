# Stock OpenROAD flow for health_tests on IHP SG13G2, run by run_flow.sh
TWIRLQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
HEALTH_FLOW := $(TWIRLQ_ROOT)/flow/health

export DESIGN_NAME = health_tests
export DESIGN_NICKNAME = health_tests
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TWIRLQ_ROOT)/rtl/health_tests.sv
export VERILOG_INCLUDE_DIRS = $(TWIRLQ_ROOT)/rtl
export SDC_FILE = $(HEALTH_FLOW)/constraint.sdc

# floorplan: a 100 um core, two TopMetal1 stripes of the stock grid across it
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.55

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS = $(HEALTH_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HEALTH_FLOW)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(HEALTH_FLOW)/corner_report.tcl

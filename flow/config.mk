# sar_logic on sg13g2_stdcell with the stock OpenROAD flow
export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners of the kit's own Liberty
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# The cells' fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repair aims 0.1 ns above zero, so that the fast corner keeps some margin after routing.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Filler cells only, without the platform's decaps, placed ahead of detailed routing
# so that the router sees them.
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

export DESIGN_NAME = driqo_logic
export DESIGN_NICKNAME = driqo_logic
export PLATFORM = ihp-sg13g2

DRIQO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DRIQO_ROOT := $(abspath $(DRIQO_FLOW)/..)
PDK_ROOT ?= /opt/pdk
DRIQO_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources as the logic bench builds them
include $(DRIQO_ROOT)/rtl/logic.mk
export VERILOG_FILES = $(addprefix $(DRIQO_ROOT)/,$(LOGIC_SOURCES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DRIQO_FLOW)/constraint.sdc

# the fdiv period, the shortest in the design
export ABC_CLOCK_PERIOD_IN_PS = 2500

# corners from the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DRIQO_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(DRIQO_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)  # synthesis maps at the slow corner

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DRIQO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DRIQO_FLOW)/fastroute.tcl

# clock tree
# The Liberty allows a fanout of 8, which binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# routing
# Detailed routing stops after its 64th pass, and whatever it leaves is counted.
export DETAILED_ROUTE_END_ITERATION = 64

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

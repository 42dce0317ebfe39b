FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = cal_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# ABC's target; the platform looks for it in the SDC under another name.
export ABC_CLOCK_PERIOD_IN_PS = 50000

# CORNERS
# The kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) views lie beyond the specification's range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# 134 sites by 16 rows. The core's corners sit on whole sites and rows, where the floorplan would snap them.
# The margin holds the platform's TopMetal power ring, and the core must be wide enough for its stripes.
export DIE_AREA = 0 0 99.84 98.28
export CORE_AREA = 17.76 18.9 82.08 79.38
export PLACE_DENSITY = 0.6

# ROUTING
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
# Buffers along the root wire; on this 100 um die the tree comes out the same without them.
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells hold transistors that the flow's final netlist leaves out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

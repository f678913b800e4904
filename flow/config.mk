#------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for blechop_ctrl
#------------------------------------------------------------------------------

FLOW_SOURCE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

# Design
export DESIGN_NAME        = blechop_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/blechop_ctrl.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Timing is repaired at both corners, hold past the derated check by 100 ps.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# A 35 % core leaves room for port and hold buffers, and the margin holds the
# platform's power ring.
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export CORE_MARGIN        = 17.5

# Clock tree
# The Liberty fanout limit of 8 binds the tree too, at the leaves and the root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
export MAKE_TRACKS        = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCE)/fastroute.tcl

# Fill, fillers only
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES         ?= 2

# ==============================================================================
# config.mk  OpenROAD flow settings for spq_seq on IHP SG13G2
# ==============================================================================
SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)

# Design
export DESIGN_NAME     = spq_seq
export DESIGN_NICKNAME = spq_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(SEQ_ROOT)/logic/spq_seq.sv
export SDC_FILE        = $(SEQ_FLOW)/spq_seq.sdc

# Timing corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Clock tree: the library allows a fanout of 8, clock nets included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair margins (ns)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Routing
export MAKE_TRACKS   = $(SEQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl

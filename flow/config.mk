SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SEQUENCER_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/sequencer.sdc

# The flow unsets SDC_FILE after synthesis, so the post-CTS step reads the constraints under this name.
export ERIPS_SDC = $(SDC_FILE)

# CORNERS
# VDDL spans 1.08 to 1.32 V. The flow repairs both corners, with some hold margin in hand.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core is about ten times the cells' area because the power ring wants 100 um or more. Its edges
# lie on the site and row grid (0.48 by 3.78 um), so it stays 100 um wide and high.
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

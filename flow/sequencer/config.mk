# Stock ORFS flow for the power-up sequencer on ihp-sg13g2
SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(SEQUENCER_DIR)/../..)

export DESIGN_NAME = reslume_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/reslume_sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring needs a core of 100 um or more, 20 um inside the
# die, so the four flip-flops get a core far larger than they fill.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.35

# tracks on the cells' grid
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# clock tree
# The kit's Liberty caps fanout at 8, and that binds the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Decap cells break rule M1.b next to the fillers, so fill with fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# route
export OR_SEED = 7

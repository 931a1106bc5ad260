export PLATFORM = ihp-sg13g2
export DESIGN_NAME = imacal_logic

# SOURCES
IMACAL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(IMACAL_ROOT)/rtl/,imacal_sync.sv imacal_phase.sv imacal_modulator.sv imacal_dwa.sv imacal_logic.sv)
export VERILOG_INCLUDE_DIRS = $(IMACAL_ROOT)/rtl
export SDC_FILE = $(IMACAL_ROOT)/flow/imacal_logic.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS script finds it under this name.
export IMACAL_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export DIE_AREA = 0 0 260 260
export CORE_AREA = 20 20 240 240
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(IMACAL_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(IMACAL_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(IMACAL_ROOT)/flow/fastroute.tcl

# Decap cells break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES ?= 4
export OR_SEED = 1

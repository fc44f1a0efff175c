# Sequencer flow settings

export DESIGN_NAME = cp_seq
export DESIGN_NICKNAME = cp_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/cp_seq.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The core is sized for the platform grid's TopMetal1 straps, which need about
# 54 um of width. The cells take about a tenth of it.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so the leaves are
# clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets from the built tree
# The ports are timed against the mean clock arrival, which exists only once
# the tree is built, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed
# again under a name of its own.
export SEQUENCER_SDC = $(SDC_FILE)

# Tracks on the cells' grid
# The platform's own Metal1 to Metal5 tracks miss the cells' grid.
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

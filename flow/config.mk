FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lane_map.sv $(PROJECT_DIR)/rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core's lower left corner sits on a multiple of both track pitches (0.48 and 0.42).
export DIE_AREA = 0 0 340 340
export CORE_AREA = 20.16 20.16 320.16 318.78
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.45

# PORT BUFFERS
# The reset port loses its input buffer after global placement, which would be one more stage ahead
# of its fan-out tree. The other inputs keep theirs for hold at the fast corner.
export POST_GLOBAL_PLACE_TCL = $(FLOW_DIR)/reset_port.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Port delays follow the built tree, so the SDC is read again after CTS and timing repaired there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ENCODER_SDC = $(FLOW_DIR)/constraint.sdc

# Setup is repaired to 0.1 ns past zero, since routing took back about 35 ps of a 0.05 ns margin.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1

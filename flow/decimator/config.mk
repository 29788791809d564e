export DESIGN_NAME = cupfir_sinc3
export DESIGN_NICKNAME = cupfir_sinc3
export PLATFORM = ihp-sg13g2

# the driver copies this folder and the RTL into its working folder
export VERILOG_FILES = $(DESIGN_DIR)/cupfir_sinc3.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the clock leaves ample slack, and fewer cells route faster
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# BOTH LIBRARY CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid of 0.48 by 0.42 um.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

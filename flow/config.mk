export DESIGN_NAME = forswap_ctrl
export DESIGN_NICKNAME = forswap_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FORSWAP_ROOT)/rtl/forswap_ctrl.sv
export SDC_FILE = $(FORSWAP_ROOT)/flow/forswap_ctrl.sdc

# ABC aims at the half period, since registers capture on both edges
export ABC_CLOCK_PERIOD_IN_PS = 1800

# Yosys's own parser stops at the typedef inside the search function
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# No port buffers. Each output already drives an sg13g2_buf_2 in the macro,
# and an input buffer costs the bank bits a third of their 0.5 ns bound.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, which slows routing threefold.
export MAKE_TRACKS = $(FORSWAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FORSWAP_ROOT)/flow/fastroute.tcl

# Fillers only: decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1

# Brovane amplitude encoder, ORFS configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = amplitude_encoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/amplitude_encoder.sv)
export SDC_FILE = $(FLOW_DIR)/amplitude_encoder.sdc

# Repair at both kit corners
# The stock flow repairs one corner unless CORNERS names both Liberty sets.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Overfix hold by 50 ps
export HOLD_SLACK_MARGIN = 0.05

# Size the die for the cells
export CORE_UTILIZATION = 30

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Build the clock tree
# Liberty's fanout limit of 8 binds the clock nets too, so a leaf drives 8 sinks
# at most and the root gets a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing once the tree is built
# The port delays count from the registers' mean clock arrival, which exists only
# after the tree, so the SDC is read again there. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export ENCODER_SDC = $(SDC_FILE)

# Fill without decap cells
# The decap cells can break M1.b beside other cells; plain fill is clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# SDC_FILE is unset by the time the tree is built; post_cts.tcl reads the SDC under this name
export SEQUENCER_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock too, at the leaves and at the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Repair
# Hold is repaired at both corners with 0.1 ns in hand for the step to extracted parasitics
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Routing
# No decaps in the fill: they carry Metal1 inside the row, and fill goes in after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES = 2
export OR_SEED = 7

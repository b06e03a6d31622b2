# pa_seq through the stock flow on ihp-sg13g2
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_FLOW_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)

export DESIGN_NAME = pa_seq
export DESIGN_NICKNAME = pa_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_FLOW_ROOT)/rtl/pa_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the tree is built, and post_cts.tcl reads
# the constraints again from this name.
export SEQ_FLOW_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power ring needs a core of 100 um or more, 20 um inside the
# die, although the block is about ten cells.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 also binds the tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Repair after the tree runs in post_cts.tcl, with the constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED = 1

# Other runs share the machine's cores.
export NUM_CORES = 2

# Decap cells break the kit's rule M1.b, so the rows get fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reports
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_report.tcl

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = amilog_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/amilog_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/amilog_seq.sdc

# The stock scripts drop SDC_FILE before the clock tree stage, so the hook gets the path by its own name.
export AMILOG_SDC = $(SDC_FILE)

# CORNERS
# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's own.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# plain fill only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# config.mk      stock flow settings for the sequencer
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---------------------------------------------------------------------------
# design
# ---------------------------------------------------------------------------
export DESIGN_NAME            = sequencer
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(RTL_DIR)/sequencer.sv
export VERILOG_INCLUDE_DIRS   = $(RTL_DIR)
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the clock tree step, so the post-tree script reads
# the constraints under this name.
export SEQUENCER_SDC          = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------------------
# synthesis
# ---------------------------------------------------------------------------
# Area mapping without Yosys's own ABC pass. The speed script merges the
# wordline decode of the two clock edges, which are equal as functions, and
# so puts req and the start logic into half-period paths.
export SYNTH_ARGS             = -noabc
export ABC_AREA               = 1

# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
export NUM_CORES              = 2
export OR_SEED                = 7

# ---------------------------------------------------------------------------
# corners and repair
# ---------------------------------------------------------------------------
export CORNERS                = slow fast
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------------------
# floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------------------
# clock tree
# ---------------------------------------------------------------------------
# The kit's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Strong tree buffers keep the rising and the falling arrival close, which
# the half-period paths between the two register banks need.
export CTS_BUF_LIST           = sg13g2_buf_8 sg13g2_buf_16

# Port delays count from the mean clock arrival, which is known only once
# the tree is built, so timing is repaired after the post-tree script has
# read the constraints again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------------------
# routing and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, where the Metal1 supply shapes of the
# decap cells would meet routed wires.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------------------
# reports
# ---------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_slack.tcl

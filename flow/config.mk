# ORFS design configuration of hs_ctrl on ihp-sg13g2
CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT := $(patsubst %/,%,$(dir $(CTRL_FLOW_DIR)))

export DESIGN_NAME = hs_ctrl
export DESIGN_NICKNAME = hs_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/hs_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/hs_ctrl.sdc

# The flow unsets SDC_FILE before the clock tree step, so the post-tree script finds it here.
export CTRL_SDC = $(CTRL_FLOW_DIR)/hs_ctrl.sdc

# Synthesis
# abc sees one period only: the ring clocks' 10 ns, the shortest.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl

# Both corners are repaired.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Clock tree
# Liberty's fanout limit of 8 holds on the tree too. Repair waits for the ports' budgets,
# which are set against the built tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl

# Route
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final report, slack at each corner alone
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/corner_report.tcl

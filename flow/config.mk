export DESIGN_NAME     = nesko_ctrl
export DESIGN_NICKNAME = nesko_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(NESKO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NESKO_ROOT)/flow/nesko_ctrl.sdc

# CORNERS
# Repair against both ends, not the default typical library alone. The typical corner is loaded for its
# power report, and never binds.
export CORNERS           = slow typ fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
# A free site each side of a cell leaves Metal2 room to reach the pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS      = $(NESKO_ROOT)/flow/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(NESKO_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(NESKO_ROOT)/flow/corner_slack.tcl

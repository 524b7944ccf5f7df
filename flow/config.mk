# trim_ctrl on the stock OpenROAD flow, ihp-sg13g2
# FLOW_DIR (this folder) and PROJECT_ROOT come from run.sh.

export DESIGN_NAME = trim_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its period through a variable, which the platform's sed can't read.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# SDC_FILE is unset by the CTS step, so the hook reads the constraints under this name.
export TRIM_CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty caps fanout at 8, and the tree builder obeys it only through the cluster size.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_detail_route.tcl

# Decap cells are left out of the fill, which then goes in before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# final checks
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

# thrumel_ctrl on the kit's stock ORFS flow (make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=...)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = thrumel_ctrl
export DESIGN_NICKNAME = thrumel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/thrumel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export THRUMEL_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export TNS_END_PERCENT = 100

# The comparator's decision has one delay cell of setup margin, so inputs are not
# buffered; outputs are, for the analog loads.
export BUFFER_PORTS_ARGS = -outputs

# both corners repaired, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# delay cells kept as drawn
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_delays.tcl

# clock tree: liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

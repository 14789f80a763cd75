export DESIGN_NAME = portis_sar
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/portis_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# work folders
ifneq ($(SIGNOFF_DIR),)
  export WORK_HOME = $(abspath $(SIGNOFF_DIR))/flow
else
  export WORK_HOME = $(PROJECT_ROOT)/build/flow
endif

# two cores at most, to leave room for the benches that run beside it
export NUM_CORES := $(shell n=$$(nproc 2>/dev/null || echo 1); echo $$(( n < 2 ? n : 2 )))

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the core is sized for the stock power grid, whose TopMetal straps need 53.6 um each way
export DIE_AREA = 0 0 92.16 95.76
export CORE_AREA = 17.28 17.64 74.88 78.12
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers are placed ahead of detailed routing, where the router's own check covers them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export DESIGN_NAME = bls_sequencer
export PLATFORM = ihp-sg13g2

# the project's own netlist, because the gate model must end as the kit's
# sg13g2_lgcp_1, which the platform lists as dont_use for its own synthesis
export SYNTH_NETLIST_FILES = $(project_dir)/build/syn/bls_sequencer.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(flow_dir)/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(flow_dir)/tracks.tcl

# clock tree
# the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree, once the port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# route
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(flow_dir)/fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# final
export PRE_FINAL_REPORT_TCL = $(flow_dir)/names.tcl

export NUM_CORES = 1

# KELSO control logic flow

export KELSO_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export KELSO_ROOT := $(patsubst %/,%,$(dir $(KELSO_FLOW)))

export DESIGN_NAME = kelso_ctrl
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(KELSO_ROOT)/logic/kelso_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KELSO_FLOW)/kelso_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 12500

# Corners
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(KELSO_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so the leaf clusters hold 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree with port delays taken at the tree's mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KELSO_FLOW)/post_cts.tcl
export KELSO_SDC = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(KELSO_FLOW)/fastroute.tcl

# Decap cells inserted after detailed routing short to the routes, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

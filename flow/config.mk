export DESIGN_NAME = sabcap_counter
export PLATFORM = ihp-sg13g2

counter_flow := $(abspath $(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(counter_flow)/../rtl/sabcap_counter.sv
export SDC_FILE = $(counter_flow)/constraint.sdc

# the flow unsets SDC_FILE before the tree is built
export COUNTER_SDC = $(SDC_FILE)

# repair at both ends, not the platform's typical corner alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the clock tree is repaired in post_cts.tcl, once the port delays follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(counter_flow)/post_cts.tcl

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(counter_flow)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

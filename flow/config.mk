export DESIGN_NAME = lna_sequencer
export PLATFORM = ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/lna_sequencer.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# synthesis
# -nofsm keeps the binary state encoding of the RTL, so every flop resets to 0.
# FSM recoding makes state one-hot with one flop set at reset, and the kit's
# only flop with a set is a scan cell (sg13g2_sdfbbp_1).
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -nofsm

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Pins go on the top and bottom edges only. On the left and right edges they
# sit beside the via stacks of the rails at the ring, and the router spent
# most of its time on one Metal3 spacing there.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# both corners are repaired, with some hold margin over the derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty allows a fanout of 8, clock nets included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing on the cells' grid
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill.tcl

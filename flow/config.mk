export IMPEL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export IMPEL_ROOT := $(patsubst %/,%,$(dir $(IMPEL_FLOW)))

export DESIGN_NAME = impel_sequencer
export DESIGN_NICKNAME = impel_sequencer
export PLATFORM = sky130hd

# the library's clock gate in place of the behavioural one
export VERILOG_FILES = $(IMPEL_ROOT)/rtl/impel_sequencer.sv $(IMPEL_FLOW)/impel_clock_gate.sv
export SDC_FILE = $(IMPEL_FLOW)/impel_sequencer.sdc

# corners
IMPEL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(IMPEL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(IMPEL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export IMPEL_TYPICAL_LIB = $(IMPEL_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# The flow repairs hold without the 5 % derate that the bench applies, so it aims 150 ps above zero.
export HOLD_SLACK_MARGIN = 0.15

# The run clock is 1.2288 MHz into about 110 registers, so small clock buffers suffice; the
# default clkbuf_16 tree drew most of the block's power. Latency balancing and dummy loads are
# off, because the delay buffers that balance the gated branches against the ungated registers,
# and the loads that even out the branches, toggled on every clock. The flow repairs hold.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 \
  -sink_clustering_size 40 -sink_clustering_max_diameter 150 -no_insertion_delay -dont_use_dummy_load

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# conb_1 beside some cells breaks npc.2 unless it is padded at every legalisation
export PRE_DETAIL_PLACE_TCL = $(IMPEL_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(IMPEL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(IMPEL_FLOW)/cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(IMPEL_FLOW)/padding.tcl

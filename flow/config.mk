# LO sequencer in the stock OpenROAD flow, IHP SG13G2
FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lo_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/lo_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/lo_sequencer.sdc
export LO_SEQUENCER_SDC = $(SDC_FILE)

# Slow and fast library corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.03
export SETUP_SLACK_MARGIN = 0.02

# Floorplan
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.3

# Clock tree. The library's fanout limit of 8 holds for clock nets too. The synchroniser shares
# no timed path with the rings, so its latency is not matched to theirs behind the clock gate.
# Delay buffers there would be taken straight off the setup time of the gate's enable.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-no_insertion_delay

# Timing repair after the tree is built, with propagated clocks from our own SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCES)/post_cts.tcl

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# Slack at each library corner on the extracted layout
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_slack.tcl

# ORFS design configuration of the sleep-and-wake sequencer; benches/sequencer_flow.sh passes PROJECT_ROOT.
export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = lw_seq

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lw_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the post-CTS hook, which reads the SDC again.
export SEQUENCER_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
# The platform's tracks miss the cells' grid. On its tracks and routing adjustment, global and
# detailed routing took 225 CPU-s here, against 19 CPU-s with these.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets follow the built tree, so timing is repaired once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 42

# Fillers only, because every decap cell leaks through its gate in standby.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run time
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

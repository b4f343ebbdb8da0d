# beryl_logic through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2 (make -C $FLOW_HOME
# DESIGN_CONFIG=<this file>). benches/flow.py runs it with WORK_HOME under $SIGNOFF_DIR (or build/flow).
# BERYL_TOP (benches/flow.py --top) takes another top through the same settings: beryl_logic2, the two-lane
# slice's logic, with its own SDC (flow/beryl_logic2.sdc).
# What each setting is for, with the traps of the signoff help's closing page (every kit, ihp-sg13g2):
# docs/failures/flow-*.md keeps the ones met here.

BERYL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BERYL_ROOT := $(patsubst %/,%,$(dir $(BERYL_FLOW)))
# the RTL folder: the project's rtl/ unless the bench is given another (a failing-RTL check)
export BERYL_RTL ?= $(BERYL_ROOT)/rtl

export BERYL_TOP ?= beryl_logic
export DESIGN_NAME     = $(BERYL_TOP)
export DESIGN_NICKNAME = $(BERYL_TOP)
export PLATFORM        = ihp-sg13g2

# SystemVerilog through Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(BERYL_RTL)/*.sv))
export SDC_FILE           = $(BERYL_FLOW)/$(BERYL_TOP).sdc
# the same SDC under a name of the project's own: SDC_FILE is unset by the time POST_CTS_TCL runs
export BERYL_SDC          = $(BERYL_FLOW)/$(BERYL_TOP).sdc
# abc's target: the fastest clock, clk250 (4 ns)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Repair at both corners (the stock flow repairs one otherwise), with the kit's slow and fast Liberty.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.15

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (0.48 in x, 0.42 in y on Metal1 to Metal5) and the global router's layer
# adjustment of 0.3
export MAKE_TRACKS   = $(BERYL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(BERYL_FLOW)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too: leaves of at most 8 sinks, and buffers along
# the root's wire.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Port budgets follow the tree: the stock repair after CTS is skipped and flow/post_cts.tcl sources
# the SDC again with the tree built, then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BERYL_FLOW)/post_cts.tcl

# Fill with filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run-time: two threads (the flow runs in CI beside other benches)
export NUM_CORES = 2

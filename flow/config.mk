# ============================================================================
# config.mk  stock flow settings for the converter logic
# ============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = adc_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(REPO_DIR)/rtl/adc_logic.sv
export SDC_FILE           = $(REPO_DIR)/rtl/adc_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# A sweep of the retiming line passes its cell counts; the RTL defaults hold
# otherwise.
export VERILOG_TOP_PARAMS = $(strip \
    $(if $(RETIME_LONG_CELLS),RETIME_LONG_CELLS $(RETIME_LONG_CELLS)) \
    $(if $(RETIME_MEDIUM_CELLS),RETIME_MEDIUM_CELLS $(RETIME_MEDIUM_CELLS)) \
    $(if $(RETIME_SHORT_CELLS),RETIME_SHORT_CELLS $(RETIME_SHORT_CELLS)) \
    $(if $(RETIME_TRIM_CELLS),RETIME_TRIM_CELLS $(RETIME_TRIM_CELLS)))

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export PLACE_DENSITY     = 0.35
export MAKE_TRACKS       = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/dont_touch.tcl

# Port buffers would add 0.12 ns at the slow corner to every input path,
# and the 5 % derate on that and on the matching clock delay costs margin
# that the capture window does not have.
export DONT_BUFFER_PORTS = 1

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too. Timing is repaired
# once, after the tree is built, in POST_CTS_TCL.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The tree is built for clk alone, with the retiming line's first cell as
# a sink beside the capture registers. Latency balancing and dummy loads
# are turned off, because the builder would otherwise pad the capture
# registers' branch to match the line and take the skew away.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -no_insertion_delay -dont_use_dummy_load -clk_nets clk
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export LOGIC_SDC              = $(SDC_FILE)

# The thermometer inputs carry their own delay cells in the RTL, and the
# hand-placed vote and encoder leave no short path between the registers,
# so the hold repair has nothing to pad at the sweep's best row. It may
# use the short delay cell and buffers, never the long delay cells (0.4
# to 0.6 ns at the slow corner). The margin is chosen with flow/sweep.sh.
export HOLD_SLACK_MARGIN     ?= 0.03
export DONT_USE_CELLS         = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export SETUP_SLACK_MARGIN     = 0.0

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------
# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 7
export NUM_CORES ?= 2

# ============================================================================
# config.mk      Stock flow settings of the self-test logic
# ============================================================================

SELFTEST_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = selftest
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SELFTEST_HOME)/../../rtl/selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SELFTEST_HOME)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and the hook after
# the tree reads the constraints again under this name.
export SELFTEST_SDC       = $(SDC_FILE)

# Synthesis maps against the slow corner, which binds setup. Mapped with
# the typical library, the same block missed setup by 88 ps. The platform
# reads ABC's target from a literal period in the SDC, which this one does
# not have, so it is given here. Targets from 1.6 to 2.6 ns gave the same
# netlist.
export LIB_FILES              = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export ABC_CLOCK_PERIOD_IN_PS = 2600

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.55
export MAKE_TRACKS        = $(SELFTEST_HOME)/tracks.tcl

# The ring's via stacks sit on the left and right edges at every row, on
# the same Metal3 tracks as the pins there.
export PLACE_PINS_ARGS    = -exclude left:* -exclude right:*

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on clock nets too. At 100 um between
# buffers the root drove 16 branches.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 60

# Port budgets follow the built tree, so timing repair waits for the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(SELFTEST_HOME)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(SELFTEST_HOME)/fastroute.tcl

# Fill without decap cells, as signoff's closing notes give for ihp-sg13g2
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

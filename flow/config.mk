export PLATFORM = asap7
export DESIGN_NAME = pll_top
export DESIGN_NICKNAME = pll_top

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/pll_top.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's low-threshold cells, as in the analog blocks
export ASAP7_USE_VT = LVT

# synthesis at the slow corner, then both corners from the floorplan on
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# The kit's half-adder cells are left out, because their ripple left the
# div4_clk pulse counter 145 ps short of its period at the slow corner.
export ADDER_MAP_FILE =

# abc maps against the div4_clk period, the tighter of the two clocks
export ABC_CLOCK_PERIOD_IN_PS = 387

# floorplan and placement
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY_LB_ADDON = 0.05
export GPL_ROUTABILITY_DRIVEN = 1

# One site of padding on each side of every cell, in global and detailed
# placement, spreads the pins that the detailed router reaches on M2, where
# most of its first-pass violations are end-of-line keep-out.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# global routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# timing repair
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10

# per-corner slack for the flow bench, in the final report's own session
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

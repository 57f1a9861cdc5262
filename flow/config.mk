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

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 10

export GPL_ROUTABILITY_DRIVEN = 0

# per-corner slack for the flow bench, in the final report's own session
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# lahar_logic through the stock ASAP7 flow
export PLATFORM    = asap7
export DESIGN_NAME = lahar_logic
export DESIGN_NICKNAME = lahar_logic

export VERILOG_FILES = $(sort $(wildcard $(LAHAR_ROOT)/rtl/*.sv))
export SDC_FILE      = $(LAHAR_ROOT)/flow/lahar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# No full-adder cells: they make ripple carries, and ABC meets the loop's one-word paths only when
# it maps the adders' gates itself.
export ADDER_MAP_FILE =

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.58

# The 500 MHz logic closes with room, so placement is not timing- or routability-driven and the
# flow repairs timing after the clock tree only; this keeps the CPU down.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export MIN_CLK_ROUTING_LAYER = M2
# flow/timing.tcl writes the timing reports that count
export SKIP_REPORT_METRICS = 1

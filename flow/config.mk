# Receiver logic on ASAP7

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design
export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# Allow low-threshold cells where timing needs them. The wck domain is timed at the fastest
# ring of the bring-up search, and its longest paths in the burst detector miss it with
# regular-threshold cells alone at the slow corner.
export ASAP7_USE_VT = RVT LVT

# Synthesise at the slow corner, because the platform's default is the fast one
export CORNER = WC
export ABC_CLOCK_PERIOD_IN_PS = 1200

# Repair and time both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
# At 45% the detailed router clears its violations in four passes, against six at 55% and a
# density of 0.65. The first pass leaves about 1900 violations at either size.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Fix the only seed in the flow
export OR_SEED = 1

# Route on the pin access found before global routing
# The stock detailed route computes pin access again, which cost as much CPU as global
# routing. These arguments replace the stock ones, so an iteration limit goes here too.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -no_pin_access -verbose 1 -drc_report_iter_step 5

# Skip the stage metric reports, because the bench times the routed design itself
export SKIP_REPORT_METRICS = 1

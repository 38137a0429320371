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
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65

# Fix the only seed in the flow
export OR_SEED = 1

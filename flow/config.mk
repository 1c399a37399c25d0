# ---------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings of pll_ctrl
# ---------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = pll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# The platform's full-adder map turns the trim range check into a ripple
# chain about 2.8 ns too slow at the slow corner, so ABC maps adders itself.
export ADDER_MAP_FILE    :=

# ---------------------------------------------------------------------------
# Timing corners
# ---------------------------------------------------------------------------
# The slow corner is the kit's 1.60 V, 100 C view and the fast one its
# 1.95 V, -40 C view. Both lie beyond the supply range of 1.71 to 1.89 V,
# because the kit has no view at exactly those points.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
# 45 % and 0.60 route with one detailed-routing pass fewer than 55 % and
# 0.70, which saves about a tenth of the flow's CPU time.
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60

# ---------------------------------------------------------------------------
# Run settings
# ---------------------------------------------------------------------------
# One thread costs about a tenth less CPU time than two, and CPU time is
# what the sign-off run is budgeted in.
export OR_SEED            = 1
export NUM_CORES         ?= 1

# The flow's `make lvs` fails on sky130hd as installed and is never run.

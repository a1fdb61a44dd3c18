# ----------------------------------------------------------------------------
# config.mk  Stock OpenROAD flow settings for fennel_trimreg
# ----------------------------------------------------------------------------

FENNEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FENNEL_ROOT := $(abspath $(FENNEL_FLOW)/..)

export DESIGN_NAME     = fennel_trimreg
export DESIGN_NICKNAME = fennel_trimreg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FENNEL_ROOT)/rtl/fennel_trimreg.sv
export SDC_FILE      = $(FENNEL_FLOW)/fennel_trimreg.sdc

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power ring needs a core of about 100 um, far more than ten cells use.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

export PLACE_DENSITY = 0.35

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FENNEL_FLOW)/corner_slack.tcl

KOBRING_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM        = asap7
export DESIGN_NAME     = kobring_ctrl
export DESIGN_NICKNAME = kobring_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(KOBRING_ROOT)/rtl/*.sv))
export SDC_FILE           = $(KOBRING_ROOT)/flow/constraint.sdc

# CORNERS
# Synthesis maps at the slow corner, and repair sees both corners at once.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Liberty time unit on this platform is ps
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

export SKIP_LAST_GASP = 1

export POST_FINAL_REPORT_TCL = $(KOBRING_ROOT)/flow/corner_slack.tcl

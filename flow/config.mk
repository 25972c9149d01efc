# CREBS control logic on asap7

export PLATFORM    = asap7
export DESIGN_NAME = crebs_ctrl

# Locate the sources from this file, so that a copy of the tree builds its own
CREBS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(addprefix $(CREBS_ROOT)/rtl/,$(shell cat $(CREBS_ROOT)/rtl/crebs_ctrl.f))
export SDC_FILE      = $(CREBS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesise at the slow corner, then time and repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# Repair margins
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

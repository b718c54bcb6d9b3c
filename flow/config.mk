# ORFS design configuration of mbatspc_ctrl on asap7

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM = asap7
export DESIGN_NAME = mbatspc_ctrl
export DESIGN_NICKNAME = mbatspc_ctrl

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Synthesis maps against the slow library, and every repair step sees both corners.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# timing repair margins (ps)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

export NUM_CORES ?= 2

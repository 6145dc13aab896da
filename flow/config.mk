export DESIGN_NAME     = cesmix_cal
export DESIGN_NICKNAME = cesmix_cal
export PLATFORM        = sky130hd

CALIBRATION_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CALIBRATION_FLOW_DIR)../rtl/cesmix_cal.sv
export SDC_FILE      = $(CALIBRATION_FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Leakage only, read after the flow at the hot end of the fast corner
export HOT_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export DIE_AREA   = 0 0 90 90
export CORE_AREA  = 10 10 80 80
export PLACE_DENSITY = 0.5

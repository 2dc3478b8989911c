# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the SAR logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = sar_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/logic/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sar_logic.sdc

# reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# corners
# The kit has no Liberty at the converter's own slow and fast points (1.62 V
# at 0 C, 1.98 V at 70 C), so its usual extremes stand in for them.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.50

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

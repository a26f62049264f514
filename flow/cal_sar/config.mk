# Calibration SAR on sky130hd

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/../..)

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 50000

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS
# hook finds the constraints under this name.
export CAL_SAR_SDC = $(FLOW_CONFIG_DIR)/constraint.sdc

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 7.36 8.16 52.44 51.68
export PLACE_DENSITY = 0.45

# Timing repair
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl

# Legalisation hooks
export PRE_DETAIL_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl

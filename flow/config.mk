export DESIGN_NAME = phasegen
export PLATFORM    = sky130hd

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/phasegen.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow reads the period from the SDC by pattern, which misses a period held in a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# repair corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.5

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the built tree, so the repair after clock tree synthesis
# runs in POST_CTS_TCL once the SDC has been read again. The flow has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export PHASEGEN_SDC           = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl

# slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_report.tcl

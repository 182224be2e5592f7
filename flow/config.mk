export DESIGN_NAME = wake_sequencer
export PLATFORM    = sky130hd

PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

# Results, logs and reports stay in the project's build tree.
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE           = $(PROJECT_FLOW)/wake_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

export NUM_CORES = 2

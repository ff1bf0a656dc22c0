# Sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read the SystemVerilog with the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang

# Repair and time at the slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Keep the die small
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# Fix the router's seed and share the machine
export OR_SEED = 7
export NUM_CORES ?= 2

# Sequencer on sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# Read the SystemVerilog with slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# Time the slow and fast corners.
# Both libraries lie outside the 1.71 to 1.89 V and 0 to 70 C range of the
# column, so each bounds its side of it. Both are cold: at 1.60 V these cells
# are slower at -40 C than at 100 C, and at 1.95 V hold is tighter cold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the die
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Repair hold with some margin
export HOLD_SLACK_MARGIN = 0.1

# Fix the router's seed
export OR_SEED = 7

# Report the worst slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)corner_slack.tcl

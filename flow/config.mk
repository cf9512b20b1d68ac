# apus_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = apus_ctrl
export DESIGN_NICKNAME = apus_ctrl
export PLATFORM = sky130hd
export NUM_CORES = 2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/apus_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in ps here, because the stock flow takes it from the SDC text, which is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# The port delays count from the built tree, so timing repair after CTS runs in our own hook,
# once the SDC has been read again against the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export APUS_CTRL_SDC = $(SDC_FILE)

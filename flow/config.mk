# pll_ctrl on sky130hd

FLOW_SETUP := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_SETUP)/../rtl)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RTL_DIR)/pll_ctrl.sv $(RTL_DIR)/registers.sv $(RTL_DIR)/sequencer.sv \
                       $(RTL_DIR)/gm_search.sv $(RTL_DIR)/band_search.sv $(RTL_DIR)/lock_detector.sv
export SDC_FILE = $(FLOW_SETUP)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave adders to ABC. The platform's full-adder map builds ripple chains
# that miss setup at the slow corner by several nanoseconds.
export ADDER_MAP_FILE :=

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair after the tree in our own step, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SETUP)/post_cts.tcl
export PLL_CTRL_SDC = $(SDC_FILE)

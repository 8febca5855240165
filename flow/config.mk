export DESIGN_NAME = gain_ctrl
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gain_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# corners
# the kit has no 125 C library, so the slow corner is its 100 C one at 1.6 V, below the
# stage's 1.7 V, and the fast one is -40 C at 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52
export PLACE_DENSITY = 0.3

# hooks
export GAIN_CTRL_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/reread_sdc.tcl

# runs
export NUM_CORES = 2
export OR_SEED = 1

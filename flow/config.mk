# kt_ctrl on sky130hd

export DESIGN_NAME     = kt_ctrl
export DESIGN_NICKNAME = kt_ctrl
export PLATFORM        = sky130hd

export KT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export KT_ROOT     := $(abspath $(KT_FLOW_DIR)/..)

# Read the product RTL at its product window
export VERILOG_FILES      = $(KT_ROOT)/rtl/kt_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WINDOW 256
export SDC_FILE           = $(KT_FLOW_DIR)/kt_ctrl.sdc

# Repair at both corners
# The kit has no 1.62 V or 1.98 V views, so its usual corner files are used: ss at 1.60 V and
# 100 degC, just below the 1.62 V minimum, and ff at 1.95 V and -40 degC, just below 1.98 V.
export KT_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.50

# Timing through clears in every step
export PLATFORM_TCL = $(KT_FLOW_DIR)/preset_clear.tcl

export DESIGN_NAME = cestra_ctrl
export DESIGN_NICKNAME = cestra_ctrl
export PLATFORM = sky130hd

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/cestra_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/cestra_ctrl.sdc

# The kit has no Liberty at 105 C. The slow view is 100 C at 1.60 V, below the stage's 1.71 V,
# and the fast one -40 C at 1.95 V, above its 1.89 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc

# the power straps on met4 and met5 repeat every 27 um, so the core holds two of each
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.1

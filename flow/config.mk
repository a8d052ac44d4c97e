export DESIGN_NAME = ln_trim_ctrl
export DESIGN_NICKNAME = ln_trim_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LN_ROOT)/rtl/ln_trim_ctrl.sv
export SDC_FILE = $(LN_ROOT)/flow/ln_trim_ctrl.sdc

# CORNERS
# Slow at the lowest supply and hot, fast at the highest supply and cold

LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A 40 um core holds one met4 and one met5 strap pair of the stock grid

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

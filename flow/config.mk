export DESIGN_NAME     = asdm_ctrl
export DESIGN_NICKNAME = asdm_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/asdm_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/asdm_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow is the kit's slowest library at or below 1.7 V, fast its fastest at 1.9 V or above.
export CORNERS         = slow fast
export LIB_DIR         = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die leaves room for the power straps around about 100 cells.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export NUM_CORES = 2

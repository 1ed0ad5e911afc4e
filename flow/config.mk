# ==============================================================================
# config.mk    OpenROAD flow settings for the control register
# ==============================================================================

export DESIGN_NAME        = alembic_ctrl
export DESIGN_NICKNAME    = alembic_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/alembic_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/alembic_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# Slow and fast corners
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# Repair margins
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

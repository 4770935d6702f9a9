# ============================================================
# config.mk -- OpenROAD flow settings of dsm_ctrl
# ============================================================

export DESIGN_NAME        = dsm_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/dsm_ctrl.sv
export SDC_FILE           = $(PROJECT_HOME)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------ floorplan
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 10 10 70 70
export PLACE_DENSITY      = 0.30

# ------------------------------------------------------------ corners
LIB_HOME                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------ timing repair after the tree
# The stock repair after CTS runs before the port budgets can follow the
# tree, so it is skipped and redone in post_cts.tcl with the SDC sourced again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_HOME)/flow/post_cts.tcl
export DSM_SDC_FILE       = $(PROJECT_HOME)/flow/constraint.sdc

export DESIGN_NAME     = bandgap_trim_reg
export DESIGN_NICKNAME = bandgap_trim_reg
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/bandgap_trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Liberty has no view at 2.0 V, the top of the supply, so the fast corner is the nearest one, 1.95 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA      = 0 0 46 46
export CORE_AREA     = 5.52 5.44 40.48 40.8
export PLACE_DENSITY = 0.65

# ==============================================================================
# config.mk            stock flow settings of the wake-up sequencer
# ==============================================================================
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The cells' Liberty stops at 1.28 V, so slack is taken at the kit corners
# nearest the stage's 1.14 V and 1.26 V supplies.
SEQUENCER_LIB  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES    = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.5

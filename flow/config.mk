# ----------------------------------------------------------------------------
# config.mk  ORFS design settings of the hop sequencer
# ----------------------------------------------------------------------------

SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME        = ad_seq
export DESIGN_NICKNAME    = ad_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/ad_seq.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/ad_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

# The die is fixed rather than sized by utilisation, so that three met4 and
# three met5 straps of the platform's 27 um power grid cross the core.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10.12 10.88 59.8 59.84
export PLACE_DENSITY      = 0.50

# ----------------------------------------------------------------------------
# timing corners
# ----------------------------------------------------------------------------

LIB_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair to a margin above the 5% derate of the sign-off report.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

export OR_SEED            = 7
export EQUIVALENCE_CHECK  = 0

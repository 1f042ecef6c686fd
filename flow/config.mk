# ------------------------------------------------------------------------------
# config.mk  ORFS design configuration of trim_sar on sky130hd
# ------------------------------------------------------------------------------
# INTWAKE_ROOT is set by flow/run_flow.sh.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = trim_sar
export DESIGN_NICKNAME    = trim_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(INTWAKE_ROOT)/rtl/trim_sar.sv
export SDC_FILE           = $(INTWAKE_ROOT)/flow/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- floorplan ----------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ---- corners ------------------------------------------------------------------
# The logic runs from VOUT near 1.2 V, so the slow corner is the lowest supply
# that the PDK characterises.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.3
export SETUP_SLACK_MARGIN = 0.1

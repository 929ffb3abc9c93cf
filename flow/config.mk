# ============================================================================
# config.mk    BIST design settings of the stock flow
# ============================================================================

export DESIGN_NAME     = bist
export DESIGN_NICKNAME = bist
export PLATFORM        = sky130hd

export VERILOG_FILES        = $(KRESRAM_ROOT)/rtl/bist.sv
export VERILOG_INCLUDE_DIRS = $(KRESRAM_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(KRESRAM_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Slow and fast corners, repaired together
# ----------------------------------------------------------------------------

HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The kit has no slow library at 1.5 V, so 1.44 V stands in for the macro's
# lowest supply.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

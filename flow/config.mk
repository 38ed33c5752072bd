# ----------------------------------------------------------------------------
# config.mk   ORFS design configuration of pll_ctrl on asap7
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM           = asap7
export DESIGN_NAME        = pll_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/pll_ctrl.sdc
export WORK_HOME          = $(PROJECT_ROOT)/build/flow

# ----------------------------------------------------------------- corners ---
# Synthesis maps at the slow corner, the platform's default being the fast
# one. Repair and reports cover both. The hold margin is in ps, the unit of
# the asap7 Liberty.

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# --------------------------------------------------------------- floorplan ---
# Low density and one site of padding ease pin access on M1 and M2, which
# costs more CPU time in routing than the area saved.

export CORE_UTILIZATION                   = 30
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------ effort ---
# One thread, because detailed routing takes the same CPU time on two and
# pin access and placement take more. Repair effort is bounded to keep a
# badly constrained run short. Repair after global routing still runs at
# both corners, and the clean run leaves it nothing to fix.

export NUM_CORES              = 1
export SKIP_LAST_GASP         = 1
export SKIP_CTS_REPAIR_TIMING = 1
export TNS_END_PERCENT        = 5

# ----------------------------------------------------------------- reports ---

export POST_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/placed_paths.tcl
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/corner_paths.tcl

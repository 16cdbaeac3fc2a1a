# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts settings of tx_logic on asap7
# ----------------------------------------------------------------------------
FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))

export PLATFORM           = asap7
export DESIGN_NAME        = tx_logic
export DESIGN_NICKNAME    = tx_logic

# ---------------------------------------------------------------- sources
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/tx_logic.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500

# The kit's full adders in a ripple chain take 520 ps for the table's 8-bit
# sum at the slow corner. Left to ABC, the sum gets a faster carry.
export ADDER_MAP_FILE     :=

# ---------------------------------------------------------------- corners
# Synthesis maps at the slow corner, and every repair sees both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------- cells
# LVT beside RVT, so that repair can swap a cell to the faster threshold
export ASAP7_USE_VT       = RVT LVT

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 62
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.72

# A site of padding on each side keeps cells from abutting. The pin access
# search then has no neighbouring patterns to combine, and takes about a
# minute instead of seven.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's config sets MAKE_TRACKS after this file is read, so the
# block's own tracks need override.
override export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# ---------------------------------------------------------------- repair
export SETUP_SLACK_MARGIN = 5
export HOLD_SLACK_MARGIN  = 5

# Port budgets count from the built tree, so the repair after the tree runs
# in post_cts.tcl once the SDC has been read again. The flow unsets SDC_FILE
# by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export TX_LOGIC_SDC       = $(SDC_FILE)

# ---------------------------------------------------------------- routing
# Global routing has already searched the pin access and stored it, so the
# detailed router takes it as it is. The variable replaces the flow's own
# arguments, which are repeated here.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_reports.tcl
export TYPICAL_LIB_FILES     = $(TC_NLDM_LIB_FILES)

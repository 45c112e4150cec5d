# ============================================================================
# config.mk  ORFS configuration of rx_logic on asap7
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export VERILOG_FILES      = $(filter-out %/lane_loop.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Yosys's own reader stops on the loop in a function of cdr_pd.sv.
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# The stock repair after the tree is skipped and run again from
# post_cts.tcl, once the SDC has been read with the tree in place.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export RX_SDC                 = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export OR_SEED             = 17
export NUM_CORES           = 3
export SKIP_REPORT_METRICS = 1

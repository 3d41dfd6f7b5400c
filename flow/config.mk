# ---------------------------------------------------------------------------
# config.mk    ORFS settings of kitrac_cal on ihp-sg13g2
# ---------------------------------------------------------------------------
export DESIGN_NAME        = kitrac_cal
export DESIGN_NICKNAME    = kitrac_cal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(KITRAC_ROOT)/rtl/kitrac_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KITRAC_ROOT)/flow/constraint.sdc
export KITRAC_SDC         = $(KITRAC_ROOT)/flow/constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(KITRAC_ROOT)/flow/make_tracks.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KITRAC_ROOT)/flow/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL      = $(KITRAC_ROOT)/flow/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

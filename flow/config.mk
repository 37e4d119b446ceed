# ============================================================================
# config.mk  --  OpenROAD flow settings of the CTCSS decoder
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = ctcss_decoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ctcss_decoder.sv
export SDC_FILE           = $(FLOW_DIR)/ctcss_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cell grid. Tracks on the site pitch and a
# lighter layer adjustment cut routing time to about a third.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too. At 100 um the
# root drove all 16 leaf buffers of this core, so buffers go every 50 um.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50

# Port delays follow the built tree, so the SDC is read again after clock
# tree synthesis and timing is repaired there (SDC_FILE is gone by then).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export DECODER_SDC        = $(SDC_FILE)

export HOLD_SLACK_MARGIN  = 0.1

# Fill after detailed routing takes no decap cells, which break the rules there.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 2

# ==========================================================================
# config.mk - crivreg_seq in the stock flow, ihp-sg13g2
# ==========================================================================
# Read by the stock flow's Makefile as DESIGN_CONFIG; rtl/flow.sh runs it.
here := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = crivreg_seq
export DESIGN_NICKNAME = crivreg_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(here)/crivreg_seq.sv
export SDC_FILE      = $(here)/crivreg_seq.sdc
# SDC_FILE is unset after clock tree synthesis
export SEQ_SDC       = $(here)/crivreg_seq.sdc

# ---- corners ----
# Repairs at both corners; synthesis maps at the typical one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- floorplan ----
# About 1,600 um2 of cells, 60 % of them flops.
export CORE_UTILIZATION  = 65
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.80
export PDN_TCL           = $(here)/seq_pdn.tcl
export MAKE_TRACKS       = $(here)/seq_tracks.tcl

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The stock arguments, less the latency balancing across the clock gate
# and the dummy loads: their buffers toggled in ON, a third of the power.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay -dont_use_dummy_load

# ---- timing repair after the tree ----
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(here)/seq_post_cts.tcl

# ---- routing ----
export FASTROUTE_TCL = $(here)/seq_fastroute.tcl
# no decaps among the fillers
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

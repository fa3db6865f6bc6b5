# =============================================================================
# search.mk
# ORFS configuration of the switched search block
# =============================================================================

export DESIGN_NAME     = bandsel_search
export DESIGN_NICKNAME = bandsel_search
export PLATFORM        = ihp-sg13g2

LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_RTL  := $(abspath $(LOGIC_FLOW)/..)

# The stock flow reads .sv files with read_verilog -sv unless told otherwise
export VERILOG_FILES      = $(LOGIC_RTL)/bandsel_search.sv $(LOGIC_RTL)/bandsel_count.sv
export SDC_FILE           = $(LOGIC_FLOW)/search.sdc
export SYNTH_HDL_FRONTEND = slang

# =============================================================================
# Corners
# =============================================================================

# Both corners are repaired, not the typical one alone
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1

# =============================================================================
# Floorplan and placement
# =============================================================================

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Tracks on the cells' 0.48 um by 0.42 um grid
export MAKE_TRACKS = $(LOGIC_FLOW)/tracks.tcl

# Pure fill only. Decap cells leak in power-down, which pd_current counts.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# =============================================================================
# Clock tree
# =============================================================================

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Latency balancing is left out. It padded the div4 tree with about 40 delay
# buffers to match the quarter-rate tree, though no path joins the two.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) -no_insertion_delay

export PRE_CTS_TCL = $(LOGIC_FLOW)/pre_cts.tcl

# =============================================================================
# Routing
# =============================================================================

export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

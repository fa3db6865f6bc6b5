# =============================================================================
# hold.mk
# ORFS configuration of the always-on hold block
# =============================================================================

export DESIGN_NAME     = bandsel_hold
export DESIGN_NICKNAME = bandsel_hold
export PLATFORM        = ihp-sg13g2

LOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_RTL  := $(abspath $(LOGIC_FLOW)/..)

export VERILOG_FILES      = $(LOGIC_RTL)/bandsel_hold.sv
export SDC_FILE           = $(LOGIC_FLOW)/hold.sdc
export SYNTH_HDL_FRONTEND = slang

# =============================================================================
# Corners
# =============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1

# =============================================================================
# Floorplan and placement
# =============================================================================

# A fixed die, because about twenty cells leave the power grid's straps no room
export DIE_AREA       = 0 0 110 110
export CORE_AREA      = 20 20 90 90
export PLACE_DENSITY  = 0.50

# The isolation gates must be the first cells on the inputs from the search
# block, which floats in power-down, so the ports get no buffers.
export DONT_BUFFER_PORTS = 1

export MAKE_TRACKS = $(LOGIC_FLOW)/tracks.tcl
export FILL_CELLS  = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# =============================================================================
# Clock tree and routing
# =============================================================================

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export FASTROUTE_TCL    = $(LOGIC_FLOW)/fastroute.tcl

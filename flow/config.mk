export PLATFORM         = asap7
export DESIGN_NAME      = dtcpll_logic
export DESIGN_NICKNAME  = dtcpll_logic

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# SOURCES
# read_slang takes the package first, as rtl/sources.f lists it.
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(addprefix $(PROJECT_ROOT)/,$(shell cat $(PROJECT_ROOT)/rtl/sources.f))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(PROJECT_ROOT)/flow/dtcpll_logic.sdc

# CELLS
# The DTC code is the gain times the 24-bit residue, made between REF's
# rising edge and the falling edge that launches it. In RVT cells that path
# takes 2.45 ns at the slow corner against 1.6, so the logic uses SLVT.
export ASAP7_USE_VT = SLVT

# CORNERS
# Synthesis maps to the slow library. Placement, tree and routing repair
# against both, each corner with its own library set.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.50

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# =============================================================================
# config.mk
# Stock flow settings for the exponent assembly
# =============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = exponent
export DESIGN_NICKNAME = exponent
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_DIR)../rtl/exponent.sv
export SDC_FILE        = $(FLOW_DIR)exponent.sdc

# corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, with the power ring's 20 um outside a 100 um core
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.5

# clock tree, held to the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL        = 1

export OR_SEED         = 1

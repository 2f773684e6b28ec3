# ============================================================================
# config.mk        the lag on the kit's sg13g2_stdcell library
# ============================================================================

KIT_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LAG_DIR  := $(abspath $(KIT_DIR)/..)
ROOT_DIR := $(abspath $(LAG_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# The lag alone, as the spares of lag_top are pecan_hv cells. The SDC is the
# pecan block's own, which takes the input driver from LAG_DRIVER.
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = lag
export DESIGN_NICKNAME = lag
export VERILOG_FILES   = $(LAG_DIR)/lag.v
export SDC_FILE        = $(LAG_DIR)/lag.sdc
export LAG_DRIVER      = sg13g2_buf_1

# ----------------------------------------------------------------------------
# Library views
# ----------------------------------------------------------------------------

# Decap cells beside some kit cells break M1.b in the kit's deck, so the
# gaps take plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The pecan block's floorplan reports 54 % design utilisation, so the kit's
# core is sized by the same share of its own cell area.
export CORE_UTILIZATION = 54

# ----------------------------------------------------------------------------
# Placement and routing
# ----------------------------------------------------------------------------

export PLACE_DENSITY = 0.60
export OR_SEED       = 2101

# ----------------------------------------------------------------------------
# Timing repair and clock tree
# ----------------------------------------------------------------------------

# The tree takes the platform's own clock buffers. The kit's registers span
# about 100 um, so at the pecan block's 100 um between buffers the tree had
# no buffer between its root and its sixteen leaves and the root drove all
# sixteen. At 50 um a level of four buffers sits between them.
export SLOW_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES   = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export CTS_BUF_DISTANCE = 50

include $(LAG_DIR)/repair.mk

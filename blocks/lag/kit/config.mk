# ============================================================================
# config.mk        the lag on the kit's sg13g2_stdcell library
# ============================================================================

KIT_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LAG_DIR  := $(abspath $(KIT_DIR)/..)
ROOT_DIR := $(abspath $(LAG_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# The lag alone, as the spares of lag_top are pecan_hv cells. make block-kit
# writes the SDC from blocks/lag/lag.sdc.
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = lag
export DESIGN_NICKNAME = lag
export VERILOG_FILES   = $(LAG_DIR)/lag.v
export SDC_FILE        = $(ROOT_DIR)/build/block_kit/lag.sdc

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

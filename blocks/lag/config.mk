# ============================================================================
# config.mk        flow configuration of the lag block
# ============================================================================

LAG_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(LAG_DIR)/../..)
CELLS    := $(sort $(basename $(notdir $(wildcard $(ROOT_DIR)/cells/*.stick))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = lag_top
export DESIGN_NICKNAME = lag
export VERILOG_FILES   = $(LAG_DIR)/lag.v $(LAG_DIR)/lag_top.v
export SDC_FILE        = $(LAG_DIR)/lag.sdc

# ----------------------------------------------------------------------------
# Library views
# ----------------------------------------------------------------------------

export SC_LEF     = $(ROOT_DIR)/lef/pecan_hv.lef
export LIB_FILES  = $(ROOT_DIR)/lib/pecan_hv_tt_3p30V_25C.lib
export GDS_FILES  = $(foreach cell,$(CELLS),$(ROOT_DIR)/build/gds/$(cell).gds)
export FILL_CELLS = pecan_hv_fill_1 pecan_hv_fill_2

# The platform adds kit cells to this list with "+=".
override export DONT_USE_CELLS =

# The platform assigns these with a plain "=" after this file is read, so
# only an override reaches the flow.
override export PLACE_SITE             = pecan_hv_site
override export TIEHI_CELL_AND_PORT    = pecan_hv_tiehi L_HI
override export TIELO_CELL_AND_PORT    = pecan_hv_tielo L_LO
override export MIN_BUF_CELL_AND_PORTS = pecan_hv_buf_1 A X
override export ABC_DRIVER_CELL        = pecan_hv_buf_1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Core origin at 20.16 um, a multiple of the 0.42 um row track and the
# 0.48 um site, with 31 rows of 5.04 um. The margin holds the power ring.
export DIE_AREA  = 0 0 194.88 196.56
export CORE_AREA = 20.16 20.16 174.72 176.40

export MAKE_TRACKS       = $(LAG_DIR)/tracks.tcl
export PDN_TCL           = $(LAG_DIR)/pdn.tcl
export TAPCELL_TCL       = $(LAG_DIR)/tapcell.tcl
export PRE_FLOORPLAN_TCL = $(LAG_DIR)/spares.tcl

export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0

# ----------------------------------------------------------------------------
# Placement and routing
# ----------------------------------------------------------------------------

export PLACE_DENSITY = 0.60
export OR_SEED       = 2101

# ----------------------------------------------------------------------------
# Timing repair and clock tree
# ----------------------------------------------------------------------------

# The tree is built of the two strongest buffers.
export SLOW_LIB_FILES   = $(ROOT_DIR)/lib/pecan_hv_ss_3p00V_125C.lib
export FAST_LIB_FILES   = $(ROOT_DIR)/lib/pecan_hv_ff_3p60V_m40C.lib
export CTS_BUF_LIST     = pecan_hv_buf_8 pecan_hv_buf_4
export CTS_BUF_DISTANCE = 100

include $(LAG_DIR)/repair.mk

# The library has no antenna diode cell.
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

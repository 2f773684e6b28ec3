# ============================================================================
# Makefile        the installed flow on the lag block
# ============================================================================

FLOW_HOME ?= /opt/orfs/flow

export DESIGN_CONFIG ?= $(abspath config.mk)
export WORK_HOME     ?= $(abspath ../../build/block)

include $(FLOW_HOME)/Makefile

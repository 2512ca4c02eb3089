# ORFS design config for rh_tmr_chain on the arleq_rh platform (flow/platform/config.mk).
# Used by flow/Makefile as DESIGN_CONFIG; paths are relative to this file.
ARLEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ARLEQ_ROOT := $(abspath $(ARLEQ_FLOW)/..)

export DESIGN_NAME     = rh_tmr_chain
export DESIGN_NICKNAME = rh_tmr_chain
export PLATFORM        = arleq_rh
export PLATFORM_DIR   ?= $(ARLEQ_ROOT)/build/flow/platform/arleq_rh

export VERILOG_FILES = $(ARLEQ_FLOW)/rh_tmr_chain.v
export SDC_FILE      = $(ARLEQ_FLOW)/constraint.sdc

export CORE_UTILIZATION ?= 40
export PLACE_DENSITY     = 0.55

export TNS_END_PERCENT   = 100
# The flow's only seed (detailed routing's -or_seed): fixed, so a rerun routes the same.
export OR_SEED           = 42
export EQUIVALENCE_CHECK = 0

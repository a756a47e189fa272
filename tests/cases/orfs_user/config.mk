# A user's design config: the platform's gcd config, its own files, and the include line.
# (this file's folder: a config that includes this one has another DESIGN_CONFIG)
HERE := $(dir $(lastword $(MAKEFILE_LIST)))
export DESIGN_NAME = ugdc_user
export PLATFORM    = sky130hs

export VERILOG_FILES = $(HERE)ugdc_user.v
export SDC_FILE      = $(HERE)constraint.sdc
export ABC_AREA      = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY_LB_ADDON = 0.1
export TNS_END_PERCENT        = 100
export EQUIVALENCE_CHECK     ?=   0

# Fixed and bounded by count: the detailed router's seed stated and its iteration limit
# (the blocks' limit, block/config.mk), the flow's bound in place of any time limit.
export OR_SEED                      = 42
export DETAILED_ROUTE_END_ITERATION = 64

export UGDC_ROOT = $(abspath $(HERE)../../..)
include $(UGDC_ROOT)/orfs/ugdc.mk

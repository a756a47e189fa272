# A user's design config: the platform's gcd config, its own files, and the include line.
export DESIGN_NAME = ugdc_user
export PLATFORM    = sky130hs

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))ugdc_user.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))constraint.sdc
export ABC_AREA      = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY_LB_ADDON = 0.1
export TNS_END_PERCENT        = 100
export EQUIVALENCE_CHECK     ?=   0

export UGDC_ROOT = $(abspath $(dir $(DESIGN_CONFIG))../../..)
include $(UGDC_ROOT)/orfs/ugdc.mk

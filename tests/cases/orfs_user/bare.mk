# The same design with only the four lines the README named before the fragment existed
# (ADDITIONAL_LEFS/LIBS/GDS, DONT_USE_CELLS): the flow finishes and routes with VDDL
# reaching no crossing cell. `ugdc check-vddl` must reject its 6_final.odb.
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

# the router's seed and iteration limit as config.mk states them
export OR_SEED                      = 42
export DETAILED_ROUTE_END_ITERATION = 64

UGDC_ROOT  := $(abspath $(HERE)../../..)
UGDC_CELLS := $(shell sed -n 's/^  cell ("ugdc__\(.*\)") {/\1/p' $(UGDC_ROOT)/lib/ugdc__tt_025C_1v80_lv1v20.lib)
export ADDITIONAL_LEFS = $(foreach c,$(UGDC_CELLS),$(UGDC_ROOT)/cells/$(c)/ugdc__$(c).lef)
export ADDITIONAL_LIBS = $(UGDC_ROOT)/lib/ugdc__tt_025C_1v80_lv1v20.lib
export ADDITIONAL_GDS  = $(foreach c,$(UGDC_CELLS),$(UGDC_ROOT)/build/$(c)/ugdc__$(c).gds)
export DONT_USE_CELLS += ugdc__*

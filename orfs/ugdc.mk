# The ugdc library in an OpenROAD-flow-scripts design on sky130hs. In the design's
# config.mk, after its own settings:
#
#     export UGDC_ROOT = <this checkout>
#     include $(UGDC_ROOT)/orfs/ugdc.mk
#
# `make` in the checkout first (it draws the GDS under build/). What this adds:
#  - our LEF, GDS and the Liberty of one characterized point (UGDC_LIB_POINT, a name of
#    lib/ugdc__<point>.lib; the typical point by default), every cell of that Liberty;
#  - our cells dont_use (instantiate them; synthesis must never pick one);
#  - the kit's GDS layer map (the platform's .lyt maps the routing onto layers no
#    sky130 deck reads);
#  - hooks (orfs/*.tcl) that read no design name: dont_touch on the crossing cells and
#    their VDDL-level nets (floorplan, global_place), VDDL in the PDN (pdn: a met3
#    stripe along every row over the cells' straps, met4/met5 stripes, a block pin),
#    one via per cell from strap to stripe (vddl_vias), CTS after a VDDL clock's shifter
#    (cts), and a check after the PDN and on the final design that stops the flow,
#    naming the instances, where a VDDL pin is not reached or a VPWR cell is on a net
#    that swings to VDDL (post_pdn, final; the same check as `ugdc check-vddl`).
# Where the design set one of these hooks itself, its script still runs: the fragment
# keeps it as UGDC_DESIGN_<VAR> and our hook sources it first (PDN_TCL: the design's PDN
# takes the platform's place, and gets VDDL added unless it lays VDDL itself).
ifeq ($(strip $(UGDC_ROOT)),)
$(error ugdc: set UGDC_ROOT to the ugdc checkout before including orfs/ugdc.mk)
endif
UGDC_ORFS := $(UGDC_ROOT)/orfs

UGDC_LIB_POINT ?= tt_025C_1v80_lv1v20
export UGDC_LIB := $(UGDC_ROOT)/lib/ugdc__$(UGDC_LIB_POINT).lib
ifeq ($(wildcard $(UGDC_LIB)),)
$(error ugdc: no Liberty $(UGDC_LIB) (UGDC_LIB_POINT=$(UGDC_LIB_POINT)); the points: \
  $(patsubst ugdc__%.lib,%,$(notdir $(wildcard $(UGDC_ROOT)/lib/ugdc__*.lib))))
endif
# every cell of that Liberty (the blocks' runner may name them and the LEFs itself)
UGDC_CELLS ?= $(shell sed -n 's/^  cell ("ugdc__\(.*\)") {/\1/p' $(UGDC_LIB))
UGDC_LEFS  ?= $(foreach c,$(UGDC_CELLS),$(UGDC_ROOT)/cells/$(c)/ugdc__$(c).lef)
UGDC_GDS   := $(foreach c,$(UGDC_CELLS),$(UGDC_ROOT)/build/$(c)/ugdc__$(c).gds)
ifneq ($(words $(wildcard $(UGDC_GDS))),$(words $(UGDC_GDS)))
$(error ugdc: no GDS for $(notdir $(filter-out $(wildcard $(UGDC_GDS)),$(UGDC_GDS))): \
  run make in $(UGDC_ROOT) first)
endif
export ADDITIONAL_LEFS += $(UGDC_LEFS)
export ADDITIONAL_LIBS += $(UGDC_LIB)
export ADDITIONAL_GDS  += $(UGDC_GDS)
export DONT_USE_CELLS  += ugdc__*

export GDS_LAYER_MAP ?= $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.tech/klayout/tech/sky130A.map
# without it the merge writes the routing on layers no sky130 deck reads: stop here
ifeq ($(wildcard $(GDS_LAYER_MAP)),)
$(error ugdc: no GDS layer map $(GDS_LAYER_MAP) (PDK_ROOT=$(PDK_ROOT)): set PDK_ROOT (and \
  PDK) to the kit's install)
endif

# the hooks: the design's own value kept for ours to source first (never ours again,
# should a make run hand the variable down)
UGDC_HOOKS := PRE_FLOORPLAN_TCL:floorplan PDN_TCL:pdn POST_PDN_TCL:post_pdn \
              PRE_GLOBAL_PLACE_TCL:global_place PRE_CTS_TCL:cts \
              PRE_DETAIL_ROUTE_TCL:vddl_vias POST_FINAL_REPORT_TCL:final
define ugdc_hook
export UGDC_DESIGN_$(1) := $$(filter-out $(UGDC_ORFS)/%,$$($(1)))
export $(1) = $(UGDC_ORFS)/$(2).tcl
endef
$(foreach h,$(UGDC_HOOKS),$(eval $(call ugdc_hook,$(word 1,$(subst :, ,$(h))),$(word 2,$(subst :, ,$(h))))))

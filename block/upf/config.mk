# ORFS design config for ugdc_upf (block/upf/): hs logic in a VDDL power domain and on
# VPWR, the crossing cells inserted by OpenROAD from block/upf/ugdc_upf.upf; built
# through the library's fragment (orfs/ugdc.mk, the include line at the end), whose
# hooks run after this design's own (UPF, rows, supplies by domain, the PDN's join).
#   python -m ugdc.upfblock flow   (runs this with the GDS built)
# UGDC_VARIANT: base (the block), dense (the density case: a wider bus), standin (the
# density case with hs stand-ins in place of our cells, for the router-time comparison).
export DESIGN_NAME     = ugdc_upf
export DESIGN_NICKNAME = ugdc_upf
export PLATFORM        = sky130hs

UGDC_REPO    := $(abspath $(dir $(DESIGN_CONFIG))../..)
UGDC_UPFDIR  := $(UGDC_REPO)/block/upf
UGDC_VARIANT ?= base
export UGDC_VARIANT
export WORK_HOME = $(UGDC_REPO)/build/block_upf/$(UGDC_VARIANT)

export VERILOG_FILES = $(UGDC_UPFDIR)/ugdc_upf.v
export SDC_FILE      = $(UGDC_UPFDIR)/constraint.sdc

# The power domains are modules: synthesis keeps them (flat otherwise) and OpenROAD runs
# hierarchically, so that read_upf finds u_l and u_h (block/upf/upf.tcl).
export SYNTH_KEEP_MODULES   = upf_lo upf_hi
export OPENROAD_HIERARCHICAL = 1
export DONT_USE_CELLS += sky130_fd_sc_hs__dfxtp_2 sky130_fd_sc_hs__dfxtp_4

# The UPF's domain areas (block/upf/ugdc_upf*.upf) are bands of this core's rows: the die
# and core here, the areas there; block/upf/inserted.tcl refuses an area edge that is not
# a VGND rail.
ifeq ($(UGDC_VARIANT),base)
export DIE_AREA  = 0 0 90 60
export CORE_AREA = 5.28 6.66 84.96 53.28
export UGDC_UPF  = $(UGDC_UPFDIR)/ugdc_upf.upf
else
# the density case; standin: hs stand-ins in place of the crossing cells
ifeq ($(UGDC_VARIANT),standin)
export POST_FLOORPLAN_TCL = $(UGDC_UPFDIR)/standin.tcl
endif
export VERILOG_DEFINES = -DUGDC_W=24
export DIE_AREA  = 0 0 150 80
export CORE_AREA = 5.28 6.66 144.96 73.26
export UGDC_UPF  = $(UGDC_UPFDIR)/ugdc_upf_dense.upf
endif
export PLACE_DENSITY = 0.5

# The fragment keeps the crossing cells' VDDL-level nets from buffers; PD_L's own inputs
# (rst_l, clk_l into u_l) are VDDL too, and a port buffer is a VPWR cell
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(UGDC_UPFDIR)/upf.tcl
# sourced by the floorplan step right after initialize_floorplan (where OpenROAD inserts
# the UPF's cells) and before its timing repair
export FOOTPRINT_TCL     = $(UGDC_UPFDIR)/inserted.tcl
export IO_CONSTRAINTS    = $(UGDC_UPFDIR)/io.tcl
export PDN_TCL           = $(UGDC_UPFDIR)/pdn.tcl
export POST_PDN_TCL      = $(UGDC_UPFDIR)/post_pdn.tcl
export PRE_FINAL_REPORT_TCL = $(UGDC_UPFDIR)/final.tcl

# Fixed and bounded by count: the detailed router's seed stated (with ORFS's or_k of 0
# it swaps no net, so the routes are the unseeded ones) and its iteration limit, the
# flow's bound in place of any time limit.
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64

export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK = 0

export UGDC_ROOT = $(UGDC_REPO)
include $(UGDC_ROOT)/orfs/ugdc.mk
ifeq ($(UGDC_VARIANT),standin)
# The stand-ins are hs cells (VPWR) on VDDL nets by design: this variant is a reference
# for the router's time, never a block to use, and the fragment's VDDL check would
# rightly stop it. Only here are its two checks off (this design's own POST_PDN hook
# still runs).
export POST_PDN_TCL = $(UGDC_UPFDIR)/post_pdn.tcl
export POST_FINAL_REPORT_TCL =
endif

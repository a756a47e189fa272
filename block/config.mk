# ORFS design config for ugdc_block (sky130hs + the ugdc add-on cells), built through the
# library's fragment (orfs/ugdc.mk, the include line at the end) like any user's design.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/work/main/block/config.mk
# ugdc.block (python -m ugdc.block flow) runs this with the GDS built.
export DESIGN_NAME     = ugdc_block
export DESIGN_NICKNAME = ugdc_block
export PLATFORM        = sky130hs

UGDC_BLOCK := $(abspath $(dir $(DESIGN_CONFIG)))
# Everything ORFS writes goes under build/block/, never into $(FLOW_HOME).
export WORK_HOME = $(abspath $(UGDC_BLOCK)/../build/block)

export VERILOG_FILES = $(UGDC_BLOCK)/ugdc_block.v
export SDC_FILE      = $(UGDC_BLOCK)/constraint.sdc

# dfxtp_2/4 out so the register bank stays dfxtp_1
export DONT_USE_CELLS += sky130_fd_sc_hs__dfxtp_2 sky130_fd_sc_hs__dfxtp_4

# Fixed die: the VDDL columns are the core's left and right edges (block/tapcell.tcl),
# the met5 VDDL stripe positions (block/crossing.tcl) offsets from the core.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.28 6.66 64.8 63.27
export PLACE_DENSITY = 0.45

export IO_CONSTRAINTS    = $(UGDC_BLOCK)/io.tcl
# This block brings VDDL by tap columns, not by the fragment's met3 row stripes: the
# tapcell step puts ugdc__tap_vddl at both ends of every row (two VDDL tap columns);
# before pdngen the crossing cells are chained onto those taps, and pdngen's met2 VDDL
# stripes lie on the columns (block/pdn.tcl says why). Its PDN_TCL lays VDDL itself, so
# the fragment adds none (and drops no via: no met3 VDDL stripe lies over a strap).
export TAPCELL_TCL       = $(UGDC_BLOCK)/tapcell.tcl
export PRE_PDN_TCL       = $(UGDC_BLOCK)/place_crossing.tcl
export PDN_TCL           = $(UGDC_BLOCK)/pdn.tcl

# Fixed and bounded by count: the detailed router's seed stated (with ORFS's or_k of 0
# it swaps no net, so the routes are the unseeded ones) and its iteration limit, the
# flow's bound in place of any time limit.
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64

export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK = 0

export UGDC_ROOT = $(abspath $(UGDC_BLOCK)/..)
include $(UGDC_ROOT)/orfs/ugdc.mk

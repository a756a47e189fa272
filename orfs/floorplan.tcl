# PRE_FLOORPLAN_TCL of the ugdc fragment (orfs/ugdc.mk): the design's own hook first, then
# the crossing cells instantiated in the netlist and their VDDL-level nets dont_touch
# (held in the odb for every later step). Cells a UPF inserts appear only inside
# initialize_floorplan: a UPF design calls ugdc_keep_crossing in its FOOTPRINT_TCL
# (block/upf/inserted.tcl does); orfs/global_place.tcl calls it again in any case.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook PRE_FLOORPLAN_TCL
ugdc_keep_crossing

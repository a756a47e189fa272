# PRE_GLOBAL_PLACE_TCL of the ugdc fragment: the design's own hook first, then dont_touch
# again for crossing cells added since PRE_FLOORPLAN (a UPF's), before port buffering
# and the resizer's repairs put a VPWR buffer on a VDDL-level net.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook PRE_GLOBAL_PLACE_TCL
ugdc_keep_crossing

# POST_FINAL_REPORT_TCL of the ugdc fragment: the design's own hook first, then the VDDL
# check on the final design, as written to 6_final.odb (the same check as
# `ugdc check-vddl 6_final.odb`); a problem fails the flow.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook POST_FINAL_REPORT_TCL
ugdc_vddl_check "the final report (6_final.odb)"

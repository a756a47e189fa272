# POST_PDN_TCL of the ugdc fragment: the design's own hook first, then the VDDL check
# (orfs/ugdc.tcl, ugdc_vddl_problems), which stops the flow naming each instance whose
# VDDL pin no VDDL stripe reaches (or, not placed yet, that a row lacks the stripe it
# will need) and each VPWR cell on a net that swings to VDDL.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook POST_PDN_TCL
ugdc_vddl_check "the PDN step"

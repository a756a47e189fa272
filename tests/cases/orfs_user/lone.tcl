# For the planted faults: the first crossing instance (by name) whose VDDL strap touches
# no other instance's strap, so that its own via is its only way to VDDL.
source [file join [file dirname [info script]] .. .. .. orfs ugdc.tcl]
proc plant_lone_inst {} {
  set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
               [ugdc_crossing_insts]]
  foreach i $insts {
    set alone 1
    foreach j [ugdc_vddl_insts] {
      if { $j eq $i } { continue }
      foreach a [ugdc_strap_rects $i] {
        foreach b [ugdc_strap_rects $j] { if { [ugdc_touch $a $b] } { set alone 0 } }
      }
    }
    if { $alone } { return $i }
  }
  error "plant_lone_inst: every crossing instance abuts another"
}

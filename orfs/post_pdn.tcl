# POST_PDN_TCL of the ugdc fragment: the design's own hook first, then the VDDL check
# (orfs/ugdc.tcl, ugdc_vddl_problems), which stops the flow naming each instance whose
# VDDL pin no VDDL stripe reaches (or, not placed yet, that a row lacks the stripe it
# will need) and each VPWR cell on a net that swings to VDDL.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook POST_PDN_TCL

# The met3 VDDL stripes orfs/pdn.tcl added run to the die's edge (else pdngen trims them
# to their last via); between the core and the die they would meet the IO pins, which
# the placer puts on met3 there: cut back to the core, and the met3 VDDL pins pdngen
# made where they met the edge removed (below met3's minimum area; the met5 pins stay).
if { [info exists ::ugdc_m3_added] } {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set cut {}
  foreach sw [[$block findNet VDDL] getSWires] {
    foreach w [$sw getWires] {
      if { ![$w isVia] && [[$w getTechLayer] getName] eq "met3"
           && ([$w xMin] < [$core xMin] || [$w xMax] > [$core xMax]) } {
        lappend cut [list $sw $w]
      }
    }
  }
  foreach c $cut {
    lassign $c sw w
    set box [list [$w getTechLayer] [expr {max([$w xMin], [$core xMin])}] [$w yMin] \
                  [expr {min([$w xMax], [$core xMax])}] [$w yMax] [$w getWireShapeType]]
    odb::dbSBox_destroy $w
    odb::dbSBox_create $sw {*}$box
  }
  set pins 0
  foreach bt [[$block findNet VDDL] getBTerms] {
    foreach bp [$bt getBPins] {
      set keep {}
      foreach box [$bp getBoxes] {
        set l [$box getTechLayer]
        if { [$l getName] eq "met3" } { incr pins; continue }
        lappend keep [list $l [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
      if { [llength $keep] == [llength [$bp getBoxes]] } { continue }
      set status [$bp getPlacementStatus]
      odb::dbBPin_destroy $bp
      if { [llength $keep] == 0 } { continue }
      set bp [odb::dbBPin_create $bt]
      foreach k $keep { odb::dbBox_create $bp {*}$k }
      $bp setPlacementStatus $status
    }
  }
  puts "ugdc: [llength $cut] met3 VDDL stripes cut back to the core, $pins met3 VDDL pin shapes removed"
}
ugdc_vddl_check "the PDN step"

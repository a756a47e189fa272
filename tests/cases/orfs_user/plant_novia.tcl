# Planted fault (design PRE_FINAL_REPORT hook, before 6_final.odb is written and the
# fragment's final check runs): the VDDL via of a crossing cell whose strap abuts no
# other removed.
source [file join [file dirname [info script]] lone.tcl]
set block [ord::get_db_block]
set inst [plant_lone_inst]
set bb [$inst getBBox]
set n 0
foreach sw [[$block findNet VDDL] getSWires] {
  foreach w [$sw getWires] {
    if { [$w isVia] } {
      lassign [$w getViaXY] x y
      if { $x > [$bb xMin] && $x < [$bb xMax] && $y > [$bb yMin] && $y < [$bb yMax] } {
        odb::dbSBox_destroy $w
        incr n
      }
    }
  }
}
if { $n == 0 } { error "plant_novia: no VDDL via on [$inst getName]" }
puts "plant_novia: [$inst getName] [[$inst getMaster] getName]"

# Planted fault (design POST_PDN hook): the met3 VDDL stripe of the third row removed,
# where a crossing cell may yet be placed.
set block [ord::get_db_block]
set row [lindex [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \
                   [$block getRows]] 2]
set y0 [[$row getBBox] yMin]
set y1 [[$row getBBox] yMax]
set n 0
foreach sw [[$block findNet VDDL] getSWires] {
  foreach w [$sw getWires] {
    if { ![$w isVia] && [[$w getTechLayer] getName] eq "met3"
         && [$w yMin] > $y0 && [$w yMax] < $y1 } {
      odb::dbSBox_destroy $w
      incr n
    }
  }
}
if { $n == 0 } { error "plant_nostripe: no met3 VDDL stripe in row [$row getName]" }

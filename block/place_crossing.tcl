# PRE_PDN hook: put every domain-crossing instance next to a VDDL tap (ugdc__tap_vddl)
# in a column, before pdngen, so that the column's met2 VDDL stripe (block/pdn.tcl)
# lies on the taps' met2 straps, which run on by abutment into the crossing cells'
# straps (a met2 followpin cannot sit mid-row, and pdngen vias onto instance pins
# only for BLOCK masters). One tap + crossing cell per row, centred on the core's
# height within the rows the stripe will cover; all FIRM so placement builds around.
source [file join [file dirname [info script]] crossing.tcl]

set block [ord::get_db_block]
set rows  [lsort -command {apply {{a b} {
  expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set site_w [[[lindex $rows 0] getSite] getWidth]
set tap_m [[ord::get_db] findMaster $::ugdc_vddl_tap]
if { $tap_m eq "NULL" } { error "ugdc: $::ugdc_vddl_tap is not in the LEFs (ADDITIONAL_LEFS)" }

# clock shifter last, so it sits nearest the middle of the stack's top
set insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
  [ugdc_crossing_insts]]

proc ugdc_overlaps {block x0 x1 row} {
  set bb [$row getBBox]
  foreach i [$block getInsts] {
    if { [$i getPlacementStatus] eq "NONE" } { continue }
    set ib [$i getBBox]
    if { [$ib yMin] < [$bb yMax] && [$ib yMax] > [$bb yMin]
         && [$ib xMin] < $x1 && [$ib xMax] > $x0 } {
      return 1
    }
  }
  return 0
}

set n [llength $insts]
# only rows the met2 column stripe will cover (between the outer met5 VDDL stripes)
lassign [ugdc_m5_span] span0 span1
set usable {}
foreach row $rows {
  if { [[$row getBBox] yMin] >= $span0 && [[$row getBBox] yMax] <= $span1 } {
    lappend usable $row
  }
}
set rows $usable
set nrows [llength $rows]
if { $nrows == 0 } { error "ugdc: the core is too low for a VDDL column" }

# where on the tap the stripe goes, and that it fits there
lassign [ugdc_via_span $tap_m] fa fb
set vx [ugdc_span_mid $fa $fb]
set half [expr {[ugdc_dbu $::ugdc_vddl_width] / 2}]
if { $vx - $half < $fa || $vx + $half > $fb } {
  error "ugdc: the VDDL stripe ($::ugdc_vddl_width um) does not fit on $::ugdc_vddl_tap"
}

set k 0
set placed {}
set col_xs {}
set ntap 0
while { [llength $insts] > 0 } {
  set x0 [[[lindex $rows 0] getBBox] xMin]
  # the tap's site-aligned origin nearest the column's nominal x
  set tx [expr {$x0 + round(double([ugdc_dbu [ugdc_column_x $k]] - $vx - $x0) / $site_w) * $site_w}]
  set first [expr {max(0, ($nrows - [llength $insts]) / 2)}]
  for {set r $first} {$r < $nrows && [llength $insts] > 0} {incr r} {
    set row [lindex $rows $r]
    set y [[$row getBBox] yMin]
    set inst [lindex $insts 0]
    set cx [expr {$tx + [$tap_m getWidth]}]
    if { [ugdc_overlaps $block $tx [expr {$cx + [[$inst getMaster] getWidth]}] $row] } {
      continue
    }
    set tap [odb::dbInst_create $block $tap_m "ugdc_vddl_tap_$ntap"]
    incr ntap
    foreach {i x} [list $tap $tx $inst $cx] {
      $i setOrient [$row getOrient]
      $i setLocation $x $y
      $i setPlacementStatus FIRM
    }
    lappend placed [list [$inst getName] $k $r]
    set insts [lrange $insts 1 end]
  }
  lappend col_xs [ugdc_um [expr {$tx + $vx - [[$block getCoreArea] xMin]}]]
  incr k
  if { $k > 16 } { error "ugdc: no room for the crossing cells" }
}
# for block/pdn.tcl (same OpenROAD process): stripe centres, um from the core's left edge
set ::env(UGDC_VDDL_XS) $col_xs
puts "ugdc: placed $n crossing cells (each beside a $::ugdc_vddl_tap) in $k VDDL\
 column(s) at x = $col_xs: $placed"

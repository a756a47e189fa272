# PRE_DETAIL_ROUTE_TCL of the ugdc fragment: the design's own hook first, then one via2
# (ugdc_strap_via: the tech LEF's M2M3_PR_R, whose met2 pad is the strap's height) per
# instance with a VDDL pin, from its met2 VDDL strap up to the met3 VDDL stripe that
# orfs/pdn.tcl lays along the middle of every row, right over the straps (y = half a row
# in either orientation). pdngen vias only onto its own shapes and BLOCK pins, so the
# via is ours, a VDDL special wire, at the middle of the widest stretch of the strap
# that clears the cell's other met2 by the met2 spacing: its met2 lies on the strap and
# its met3 on the stripe, so it adds no shape a router could hit. A cell with no met3
# VDDL stripe over its strap (a design whose own PDN brings VDDL another way, block/'s
# met2 tap columns) gets none. Placement is final here.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook PRE_DETAIL_ROUTE_TCL

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set via [ugdc_strap_via]
set net [$block findNet VDDL]
if { $net eq "NULL" } { error "ugdc: no net VDDL (orfs/pdn.tcl makes it)" }
foreach b [$via getBoxes] {
  switch -- [[$b getTechLayer] getName] {
    met2 { set pad_w [$b getDX]; set pad_h [$b getDY] }
    met3 { set m3_box [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }
  }
}
set m2_space [[$tech findLayer met2] getSpacing]
set m3 [ugdc_swire_rects $net met3]
# (the special wire only when there is a via for it: DEF has no empty ROUTED section)
set sw NULL
set n 0
set skipped 0
foreach inst [ugdc_vddl_insts] {
  if { ![$inst isPlaced] } { error "ugdc: [$inst getName] not placed" }
  set m [$inst getMaster]
  lassign [ugdc_via_span $m $pad_w $pad_h $m2_space] a b yc
  set x [ugdc_span_mid $a $b]
  lassign [ugdc_place_rect $inst $x $yc $x $yc] x y
  lassign $m3_box p0 q0 p1 q1
  set pad [list [expr {$x + $p0}] [expr {$y + $q0}] [expr {$x + $p1}] [expr {$y + $q1}]]
  set on 0
  foreach s $m3 { if { [ugdc_inside $pad $s] } { set on 1; break } }
  if { !$on } { incr skipped; continue }
  if { $sw eq "NULL" } { set sw [odb::dbSWire_create $net ROUTED] }
  odb::dbSBox_create $sw $via $x $y STRIPE
  incr n
}
puts "ugdc: $n VDDL vias (M2M3_PR_R) from straps to met3 stripes; $skipped cells with no\
  met3 VDDL stripe over the strap"

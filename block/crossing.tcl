# The first block's own procs (its VDDL by tap columns, block/tapcell.tcl,
# block/place_crossing.tcl, block/pdn.tcl): where the VDDL columns are and where on a
# cell's met2 VDDL strap a met2 stripe may lie. The procs every design shares (crossing
# instances, VDDL-level pins, units) are the fragment's, orfs/ugdc.tcl.
source [file join [file dirname [info script]] .. orfs ugdc.tcl]

# The VDDL tap: the tapcell step (block/tapcell.tcl) puts one at each end of every row;
# the two columns they make carry pdngen's met2 VDDL stripes (block/pdn.tcl).
set ::ugdc_vddl_tap  ugdc__tap_vddl
# The tapcell step's distance (um) for the hs well taps (as the platform's tapcell.tcl).
set ::ugdc_tap_distance 14
# The VDDL filler (decoupling on VDDL): block/place_crossing.tcl adds one per column.
set ::ugdc_vddl_fill ugdc__fill_vddl

# Which VDDL column a crossing instance goes to: the low-to-high shifters take the block's
# inputs (left edge, block/io.tcl), the isolation cells and high-to-low shifters drive its
# outputs (right edge).
proc ugdc_side {inst} {
  set m [[$inst getMaster] getName]
  if { [string match "ugdc__ls_lh*" $m] || [string match "ugdc__lsclk_lh*" $m] } {
    return left
  }
  return right
}

# VDDL stripe width (um, met2, vertical): it lies on the taps only: detailed placement
# fails any cell with a met1/met2 signal pin under a vertical met2 supply wire (DPL-0010
# "Blocked layers check failed"); 0.8 keeps it inside the 0.96 um (2-site) tap.
set ::ugdc_vddl_width  0.8
# met5 VDDL stripes (horizontal, 1.6 = met5 minimum width): half way between the
# platform's VDD/VSS met5 stripes (pitch 27.2, offset 13.6, VSS half a pitch above VDD).
set ::ugdc_m5_width  1.6
set ::ugdc_m5_offset 6.8
set ::ugdc_m5_pitch  13.6

# {a b} (dbu, from the cell origin, R0): where a VDDL stripe may cross the cell, the
# widest stretch of its met2 VDDL pin clear of the cell's met2 obstructions (its own
# wiring) and of its met1/met2 signal pins (detailed placement rejects a cell whose
# met1 pin lies under a supply stripe: DPL-0010 "Blocked layers check failed").
proc ugdc_stripe_span {master} {
  set pins [lmap g [ugdc_strap $master] {list [$g xMin] [$g xMax]}]
  set obs [lmap g [ugdc_blockers $master met2 {met1 met2}] {list [$g xMin] [$g xMax]}]
  set best {}
  set best_w -1
  foreach p $pins {
    # free stretches of the pin after cutting out the obstructions
    set free [list $p]
    foreach o $obs { set free [ugdc_cut $free {*}$o] }
    foreach f $free {
      lassign $f a b
      if { $b - $a > $best_w } { set best_w [expr {$b - $a}]; set best $f }
    }
  }
  if { $best eq "" } {
    error "ugdc: [$master getName] has no met2 VDDL pin"
  }
  if { [ugdc_um $best_w] < $::ugdc_vddl_width } {
    error "ugdc: [$master getName]: widest free stretch of the VDDL strap\
      ([ugdc_um $best_w] um) is narrower than the VDDL stripe ($::ugdc_vddl_width um)"
  }
  return $best
}

# Absolute x (dbu) where a VDDL stripe crosses a placed instance: the middle of
# ugdc_stripe_span, mirrored for a cell flipped about its y axis (MY, R180).
proc ugdc_stripe_x {inst} {
  set m [$inst getMaster]
  lassign [ugdc_stripe_span $m] a b
  if { [$inst getOrient] in {MY R180} } {
    set w [$m getWidth]
    lassign [list [expr {$w - $b}] [expr {$w - $a}]] a b
  }
  set half [expr {[ugdc_dbu $::ugdc_vddl_width] / 2}]
  set mid [ugdc_span_mid $a $b]   ;# on the 5 nm grid: pdngen rejects an off-grid offset
  if { $mid - $half < $a || $mid + $half > $b } {
    error "ugdc: the VDDL stripe ($::ugdc_vddl_width um) does not fit on [$m getName]"
  }
  return [expr {[[$inst getBBox] xMin] + $mid}]
}

# The VDDL taps the tapcell step placed, as {left right}: each a list of instances, one
# per row, all at one x. An error unless every row has one at each end.
proc ugdc_tap_columns {} {
  set block [ord::get_db_block]
  set taps {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] eq $::ugdc_vddl_tap } { lappend taps $inst }
  }
  set nrows [llength [$block getRows]]
  set core [$block getCoreArea]
  set left {}
  set right {}
  foreach t $taps {
    set bb [$t getBBox]
    if { [$bb xMin] == [$core xMin] } { lappend left $t }
    if { [$bb xMax] == [$core xMax] } { lappend right $t }
  }
  if { [llength $left] != $nrows || [llength $right] != $nrows } {
    error "ugdc: expected a $::ugdc_vddl_tap at both ends of each of the $nrows rows\
      (block/tapcell.tcl), found [llength $left] left, [llength $right] right"
  }
  return [list $left $right]
}

# PDN_TCL of the ugdc fragment: the design's own PDN script (its PDN_TCL before the
# include line) or else the platform's, and VDDL for the crossing cells.
#
# The base script is sourced as it is, with three pdngen commands wrapped while it runs:
# set_voltage_domain also names VDDL as a secondary supply of each domain that does not
# name it; add_pdn_stripe without -nets gets the domain's own power and ground (pdngen
# would otherwise spread VDDL among them too, and at a third of the pitch), with the
# spacing the platform's grid has (a pitch shared evenly by its nets); every grid and
# stripe is noted. If the base lays no VDDL itself (block/ and block/upf/ lay their own),
# each core grid gets VDDL stripes from the notes, none typed here:
#  - met3, one along the middle of every row (pitch: the row height), right over the
#    met2 VDDL strap every crossing cell carries there in either orientation;
#    orfs/vddl_vias.tcl drops one via2 per cell from strap to stripe before routing;
#  - met4 and met5 half-way between the base's VSS and VDD stripes of each layer (its
#    offset less a quarter of its pitch), tied together and to met3; met5 VDDL becomes a
#    block pin with the grid's other met5 pins.
# The supplies are tied with dont_touch lifted: global_connect skips dont_touch
# instances (orfs/floorplan.tcl keeps the crossing cells so).
source [file join [file dirname [info script]] ugdc.tcl]

# met3 VDDL stripe width (um): holds a via2's met3 pad (0.33 um) with margin, at met3's
# minimum width or more
set ::ugdc_m3_width 0.4

set ugdc_kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } { lappend ugdc_kept $inst; $inst setDoNotTouch 0 }
}

array unset ::ugdc_domain
array unset ::ugdc_grid
set ::ugdc_stripes {}
set ::ugdc_vddl_laid 0
set ::ugdc_vddl_tied 0

proc ugdc_opt {args name} {
  set k [lsearch -exact $args $name]
  return [expr {$k < 0 ? "" : [lindex $args [expr {$k + 1}]]}]
}

rename set_voltage_domain ugdc_real_set_voltage_domain
proc set_voltage_domain {args} {
  set power [ugdc_opt $args -power]
  set k [lsearch -exact $args -secondary_power]
  if { "VDDL" ni $power } {
    if { $k < 0 } {
      lappend args -secondary_power VDDL
    } elseif { "VDDL" ni [lindex $args [expr {$k + 1}]] } {
      lset args [expr {$k + 1}] [concat [lindex $args [expr {$k + 1}]] VDDL]
    }
  }
  # (pdngen wants the net to exist; the base's own VDDL connection, if any, comes later)
  set block [ord::get_db_block]
  if { [$block findNet VDDL] eq "NULL" } {
    set net [odb::dbNet_create $block VDDL]
    $net setSpecial
    $net setSigType POWER
  }
  set ::ugdc_domain([ugdc_opt $args -name]) [list $power [ugdc_opt $args -ground]]
  uplevel 1 [list ugdc_real_set_voltage_domain {*}$args]
}

rename define_pdn_grid ugdc_real_define_pdn_grid
proc define_pdn_grid {args} {
  set core [expr {[lsearch -exact $args -macro] < 0 && [lsearch -exact $args -existing] < 0}]
  set ::ugdc_grid([ugdc_opt $args -name]) [list $core [ugdc_opt $args -voltage_domains]]
  uplevel 1 [list ugdc_real_define_pdn_grid {*}$args]
}

rename add_pdn_stripe ugdc_real_add_pdn_stripe
proc add_pdn_stripe {args} {
  set grid [ugdc_opt $args -grid]
  set nets [ugdc_opt $args -nets]
  if { $nets eq "" } {
    foreach d [lindex $::ugdc_grid($grid) 1] { set nets [concat $nets $::ugdc_domain($d)] }
    lappend args -nets $nets
    if { [lsearch -exact $args -followpins] < 0 && [lsearch -exact $args -spacing] < 0 } {
      lappend args -spacing [expr {[ugdc_opt $args -pitch] / [llength $nets] - [ugdc_opt $args -width]}]
    }
  }
  if { "VDDL" in $nets } { set ::ugdc_vddl_laid 1 }
  if { [lsearch -exact $args -followpins] < 0 } {
    lappend ::ugdc_stripes [list $grid [ugdc_opt $args -layer] [ugdc_opt $args -width] \
                              [ugdc_opt $args -pitch] [ugdc_opt $args -offset]]
  }
  uplevel 1 [list ugdc_real_add_pdn_stripe {*}$args]
}

rename add_global_connection ugdc_real_add_global_connection
proc add_global_connection {args} {
  if { [ugdc_opt $args -net] eq "VDDL" } { set ::ugdc_vddl_tied 1 }
  uplevel 1 [list ugdc_real_add_global_connection {*}$args]
}

set ugdc_base [expr {[info exists ::env(UGDC_DESIGN_PDN_TCL)] && $::env(UGDC_DESIGN_PDN_TCL) ne ""
                     ? $::env(UGDC_DESIGN_PDN_TCL) : "$::env(PLATFORM_DIR)/pdn.tcl"}]
set ugdc_err [catch {uplevel #0 [list source $ugdc_base]} ugdc_msg ugdc_opts]
foreach p {set_voltage_domain define_pdn_grid add_pdn_stripe add_global_connection} {
  rename $p {}
  rename ugdc_real_$p $p
}
if { $ugdc_err } { return -options $ugdc_opts $ugdc_msg }

if { !$::ugdc_vddl_tied } {
  add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
  global_connect
}
foreach inst $ugdc_kept { $inst setDoNotTouch 1 }

if { !$::ugdc_vddl_laid } {
  # the strap's centre line: half the row height in every cell, so that one met3 stripe
  # per row lies on it in either orientation
  set block [ord::get_db_block]
  foreach m [lsort -unique [lmap inst [ugdc_vddl_insts] {$inst getMaster}]] {
    foreach g [ugdc_strap $m] {
      set c [expr {([$g yMin] + [$g yMax]) / 2}]
      if { 2 * $c != [$m getHeight] } {
        error "ugdc: [$m getName]: VDDL strap centred at y = [ugdc_um $c] um, not half the\
          row height: one met3 stripe per row cannot lie on it in both orientations"
      }
    }
  }
  set row_h [[[lindex [$block getRows] 0] getSite] getHeight]
  set nlaid 0
  foreach name [array names ::ugdc_grid] {
    lassign $::ugdc_grid($name) core
    if { !$core } { continue }
    # (to the boundary: pdngen trims a stripe to its last via otherwise, and the rows'
    # ends would lose it; orfs/post_pdn.tcl cuts it back to the core)
    add_pdn_stripe -grid $name -layer met3 -width $::ugdc_m3_width -pitch [ugdc_um $row_h] \
      -offset [ugdc_um [expr {$row_h / 2}]] -nets {VDDL} -extend_to_boundary
    foreach layer {met4 met5} {
      set s [lsearch -inline -index 1 [lsearch -all -inline -index 0 $::ugdc_stripes $name] $layer]
      if { $s eq "" } { error "ugdc: grid $name has no $layer stripe to put VDDL beside" }
      lassign $s - - width pitch offset
      add_pdn_stripe -grid $name -layer $layer -width $width -pitch $pitch \
        -offset [expr {$offset - $pitch / 4.0}] -nets {VDDL}
    }
    add_pdn_connect -grid $name -layers {met3 met4}
    # (met4 to met5 is the base grid's own connection)
    incr nlaid
  }
  if { $nlaid == 0 } { error "ugdc: the PDN ($ugdc_base) defines no core grid for VDDL" }
  set ::ugdc_m3_added 1
  puts "ugdc: VDDL stripes (met3 every row, met4, met5) added to $nlaid core grid(s) of $ugdc_base"
} else {
  puts "ugdc: $ugdc_base lays VDDL itself; no VDDL stripe added"
}

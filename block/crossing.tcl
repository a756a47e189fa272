# Shared procs for the ugdc hooks: which instances cross domains, where the VDDL
# columns and stripes go, and where on a cell's met2 VDDL strap a stripe may lie.

# The VDDL tap the stripe lands on (block/place_crossing.tcl puts one beside each
# crossing cell; its strap continues into the cell's by abutment).
set ::ugdc_vddl_tap ugdc__tap_vddl

# Every instance of a ugdc cell with a VDDL pin and a signal pin (shifters now,
# isolation cells later; not the VDDL tap or filler).
proc ugdc_crossing_insts {} {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if { ![string match "ugdc__*" [$m getName]] || [$m findMTerm VDDL] eq "NULL" } {
      continue
    }
    foreach mt [$m getMTerms] {
      if { [$mt getSigType] eq "SIGNAL" } { lappend out $inst; break }
    }
  }
  return $out
}

# The explicit output cells of the design (buffers now, isolation cells later).
proc ugdc_output_insts {} {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [string match "*u_out*" [$inst getName]] } {
      lappend out $inst
    }
  }
  return $out
}

# VDDL stripe geometry, in um: met2, vertical, one per crossing column. The stripe
# crosses only the VDDL taps: detailed placement fails any cell with a met1/met2 signal
# pin under a vertical met2 supply wire (DPL-0010 "Blocked layers check failed"), so it
# must not cross a crossing cell; 0.8 keeps it inside the 0.96 um (2-site) tap.
# Column 0 sits 3 um into the core, by the input pins; columns are a met4 pitch apart.
set ::ugdc_vddl_width  0.8
set ::ugdc_col_offset  3.0
set ::ugdc_col_pitch   27.14
# met5 VDDL stripes (horizontal, 1.6 = met5 minimum width): half way between the
# platform's VDD/VSS met5 stripes (pitch 27.2, offset 13.6, VSS half a pitch above VDD).
# pdngen trims a stripe past its last via, so the met2 column stripe only runs between
# the lowest and highest met5 VDDL stripe: crossing cells go only in rows inside that.
set ::ugdc_m5_width  1.6
set ::ugdc_m5_offset 6.8
set ::ugdc_m5_pitch  13.6

proc ugdc_dbu {um} { return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}] }
proc ugdc_um {dbu} { return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}] }

# x (um, absolute) of the centre of VDDL column k.
proc ugdc_column_x {k} {
  set core [[ord::get_db_block] getCoreArea]
  return [expr {[ugdc_um [$core xMin]] + $::ugdc_col_offset + $k * $::ugdc_col_pitch}]
}

# {y0 y1} (dbu): rows wholly inside this span get crossing cells (see above).
proc ugdc_m5_span {} {
  set core [[ord::get_db_block] getCoreArea]
  set y0 [ugdc_um [$core yMin]]
  set y1 [ugdc_um [$core yMax]]
  set c0 [expr {$y0 + $::ugdc_m5_offset}]
  set n [expr {int(floor(($y1 - $::ugdc_m5_width / 2 - $c0) / $::ugdc_m5_pitch))}]
  set c1 [expr {$c0 + $n * $::ugdc_m5_pitch}]
  return [list [ugdc_dbu $c0] [ugdc_dbu $c1]]
}

# {a b} (dbu, from the cell origin, R0): where a VDDL stripe may cross the cell, the
# widest stretch of its met2 VDDL pin clear of the cell's met2 obstructions (its own
# wiring) and of its met1/met2 signal pins (detailed placement rejects a cell whose
# met1 pin lies under a supply stripe: DPL-0010 "Blocked layers check failed").
proc ugdc_via_span {master} {
  set pins {}
  foreach mpin [[$master findMTerm VDDL] getMPins] {
    foreach box [$mpin getGeometry] {
      if { [[$box getTechLayer] getName] eq "met2" } {
        lappend pins [list [$box xMin] [$box xMax]]
      }
    }
  }
  set obs {}
  foreach box [$master getObstructions] {
    if { [[$box getTechLayer] getName] eq "met2" } {
      lappend obs [list [$box xMin] [$box xMax]]
    }
  }
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] ne "SIGNAL" } { continue }
    foreach mpin [$mterm getMPins] {
      foreach box [$mpin getGeometry] {
        if { [[$box getTechLayer] getName] in {met1 met2} } {
          lappend obs [list [$box xMin] [$box xMax]]
        }
      }
    }
  }
  set best {}
  set best_w -1
  foreach p $pins {
    # free stretches of the pin after cutting out the obstructions
    set free [list $p]
    foreach o [lsort -index 0 -integer $obs] {
      set next {}
      foreach f $free {
        lassign $f a b
        lassign $o oa ob
        if { $ob <= $a || $oa >= $b } { lappend next $f; continue }
        if { $oa > $a } { lappend next [list $a $oa] }
        if { $ob < $b } { lappend next [list $ob $b] }
      }
      set free $next
    }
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

# the middle of a free stretch, on the 5 nm manufacturing grid (pdngen rejects an
# off-grid stripe offset)
proc ugdc_span_mid {a b} {
  return [expr {5 * int(round(($a + $b) / 10.0))}]
}

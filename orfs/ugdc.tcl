# Procs shared by the ugdc ORFS fragment's hooks (orfs/*.tcl, set by orfs/ugdc.mk), the
# blocks' own hooks (block/, block/upf/) and `ugdc check-vddl`: which instances cross
# domains, which of their pins swing to VDDL (read from our Liberty), where a VDDL via
# may go on a cell's strap, and the VDDL connectivity check. Reads no design name.
set ::ugdc_orfs [file dirname [file normalize [info script]]]

proc ugdc_dbu {um} { return [expr {round($um * [[ord::get_db_block] getDbUnitsPerMicron])}] }
proc ugdc_um {dbu} { return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}] }

# The design's own hook for a variable the fragment took over (orfs/ugdc.mk keeps the
# design's value as UGDC_DESIGN_<VAR>): sourced first, so ours sees what it did.
proc ugdc_design_hook {var} {
  set v UGDC_DESIGN_$var
  if { [info exists ::env($v)] && [string trim $::env($v)] ne "" } {
    uplevel #0 [list source $::env($v)]
  }
}

# ---- which pins swing to VDDL ---------------------------------------------------------
# {master {pin ...} ...}: the signal pins of our cells that swing 0..VDDL, from the
# Liberty the flow reads ($UGDC_LIB): an input with input_signal_level VDDL (a low-to-high
# shifter's A) or an output whose related_power_pin is VDDL (a high-to-low shifter's X).
proc ugdc_vddl_level_pins {} {
  if { [info exists ::ugdc_level_pins] } { return $::ugdc_level_pins }
  if { ![info exists ::env(UGDC_LIB)] || ![file readable $::env(UGDC_LIB)] } {
    error "ugdc: UGDC_LIB (our Liberty, set by orfs/ugdc.mk) is not set or not readable"
  }
  set f [open $::env(UGDC_LIB)]
  set cell ""; set pin ""; set dir ""
  set out [dict create]
  while { [gets $f line] >= 0 } {
    if { [regexp {^\s*cell \("([^"]+)"\)} $line -> cell] } { set pin ""; continue }
    if { [regexp {^\s*pin \("([^"]+)"\)} $line -> pin] } { set dir ""; continue }
    if { $pin eq "" } { continue }
    regexp {^\s*direction : "?(\w+)"?;} $line -> dir
    if { [regexp {^\s*input_signal_level : "VDDL";} $line]
         || ($dir eq "output" && [regexp {^\s*related_power_pin : "VDDL";} $line]) } {
      dict lappend out $cell $pin
    }
  }
  close $f
  # a file cut short or of another shape would leave every net unread, never a pass
  if { $cell eq "" || [dict size $out] == 0 } {
    error "ugdc: $::env(UGDC_LIB) holds no ugdc cell with a VDDL-level pin: not our\
      Liberty, or cut short"
  }
  set ::ugdc_level_pins $out
  return $out
}

proc ugdc_vddl_pins {master_name} {
  set d [ugdc_vddl_level_pins]
  return [expr {[dict exists $d $master_name] ? [lsort -unique [dict get $d $master_name]] : {}}]
}

# Every instance of a ugdc cell with a VDDL pin (shifters, isolation cells, VDDL taps and
# fillers); ugdc_crossing_insts: those of them with a signal pin.
proc ugdc_vddl_insts {} {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if { [string match "ugdc__*" [$m getName]] && [$m findMTerm VDDL] ne "NULL" } {
      lappend out $inst
    }
  }
  return $out
}

proc ugdc_crossing_insts {} {
  set out {}
  foreach inst [ugdc_vddl_insts] {
    foreach mt [[$inst getMaster] getMTerms] {
      if { [$mt getSigType] ni {POWER GROUND} } { lappend out $inst; break }
    }
  }
  return $out
}

# Keep the crossing instances and their VDDL-level nets: the resizer must not remove a
# shifter (X = A looks like a buffer) or an isolation cell (a plain gate to it), nor put
# a buffer (a VPWR cell) on a net that swings to VDDL. dont_touch is stored in the odb.
proc ugdc_keep_crossing {} {
  set ni 0; set nn 0
  foreach inst [ugdc_crossing_insts] {
    if { ![$inst isDoNotTouch] } { $inst setDoNotTouch 1; incr ni }
    foreach pin [ugdc_vddl_pins [[$inst getMaster] getName]] {
      set it [$inst findITerm $pin]
      if { $it eq "NULL" } { continue }
      set net [$it getNet]
      if { $net ne "NULL" && ![$net isDoNotTouch] } { $net setDoNotTouch 1; incr nn }
    }
  }
  puts "ugdc: dont_touch on $ni more crossing instances and $nn more VDDL-level nets"
}

# ---- geometry --------------------------------------------------------------------------
# A rectangle {x0 y0 x1 y1} of a master (R0, dbu) where it lies in the placed inst.
proc ugdc_place_rect {inst x0 y0 x1 y1} {
  set m [$inst getMaster]
  set W [$m getWidth]; set H [$m getHeight]
  set o [$inst getOrient]
  if { $o ni {R0 MX MY R180} } { error "ugdc: [$inst getName]: orientation $o" }
  if { $o in {MY R180} } { lassign [list [expr {$W - $x1}] [expr {$W - $x0}]] x0 x1 }
  if { $o in {MX R180} } { lassign [list [expr {$H - $y1}] [expr {$H - $y0}]] y0 y1 }
  set bb [$inst getBBox]
  return [list [expr {[$bb xMin] + $x0}] [expr {[$bb yMin] + $y0}] \
               [expr {[$bb xMin] + $x1}] [expr {[$bb yMin] + $y1}]]
}

# The met2 shapes (dbBox, in the master's own coordinates) of master's VDDL pin: its strap.
proc ugdc_strap {master} {
  set out {}
  foreach mp [[$master findMTerm VDDL] getMPins] {
    foreach g [$mp getGeometry] {
      if { [[$g getTechLayer] getName] eq "met2" } { lappend out $g }
    }
  }
  return $out
}

# The shapes (dbBox, master coordinates) a VDDL connection on master must clear: its
# obstructions on obs_layers (its own wiring) and its signal pins on pin_layers.
proc ugdc_blockers {master obs_layers pin_layers} {
  set out {}
  foreach g [$master getObstructions] {
    if { [[$g getTechLayer] getName] in $obs_layers } { lappend out $g }
  }
  foreach mt [$master getMTerms] {
    if { [$mt getSigType] in {POWER GROUND} } { continue }
    foreach mp [$mt getMPins] {
      foreach g [$mp getGeometry] {
        if { [[$g getTechLayer] getName] in $pin_layers } { lappend out $g }
      }
    }
  }
  return $out
}

# The met2 shapes of inst's VDDL pin, placed.
proc ugdc_strap_rects {inst} {
  set out {}
  foreach g [ugdc_strap [$inst getMaster]] {
    lappend out [ugdc_place_rect $inst [$g xMin] [$g yMin] [$g xMax] [$g yMax]]
  }
  return $out
}

# {x0 y0 x1 y1 ...}: the non-via special wires of net on layer
proc ugdc_swire_rects {net layer} {
  set out {}
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if { ![$w isVia] && [[$w getTechLayer] getName] eq $layer } {
        lappend out [list [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
      }
    }
  }
  return $out
}

proc ugdc_touch {a b} {
  expr {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2]
        && [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]}
}

proc ugdc_inside {a b} {
  expr {[lindex $a 0] >= [lindex $b 0] && [lindex $a 2] <= [lindex $b 2]
        && [lindex $a 1] >= [lindex $b 1] && [lindex $a 3] <= [lindex $b 3]}
}

# the stretches {{a b} ...} with oa..ob cut out of them
proc ugdc_cut {free oa ob} {
  set next {}
  foreach f $free {
    lassign $f a b
    if { $ob <= $a || $oa >= $b } { lappend next $f; continue }
    if { $oa > $a } { lappend next [list $a $oa] }
    if { $ob < $b } { lappend next [list $ob $b] }
  }
  return $next
}

# the middle of a stretch, on the 5 nm manufacturing grid
proc ugdc_span_mid {a b} {
  return [expr {5 * int(round(($a + $b) / 10.0))}]
}

# {x0 x1 yc} (dbu, R0 cell coordinates): the widest stretch of master's met2 VDDL strap
# where a via's met2 pad (pad_w x pad_h) clears, by the met2 spacing, the cell's other
# met2 (obstructions, met2 signal pins); its centre line yc.
proc ugdc_via_span {master pad_w pad_h space} {
  set strap [ugdc_strap $master]
  if { [llength $strap] == 0 } { error "ugdc: [$master getName] has no met2 VDDL strap" }
  set obs [ugdc_blockers $master met2 met2]
  set best {}
  set best_w -1
  foreach s $strap {
    set yc [expr {([$s yMin] + [$s yMax]) / 2}]
    if { [$s getDY] < $pad_h } { continue }
    # an obstruction within the spacing of the pad's band blocks its x range, bloated
    set free [list [list [$s xMin] [$s xMax]]]
    foreach o $obs {
      if { [$o yMax] + $space <= $yc - $pad_h / 2 || [$o yMin] - $space >= $yc + $pad_h / 2 } {
        continue
      }
      set free [ugdc_cut $free [expr {[$o xMin] - $space}] [expr {[$o xMax] + $space}]]
    }
    foreach f $free {
      lassign $f a b
      if { $b - $a > $best_w } { set best_w [expr {$b - $a}]; set best [list $a $b $yc] }
    }
  }
  if { $best_w < $pad_w } {
    error "ugdc: [$master getName]: no stretch of its VDDL strap holds a via2 pad\
      ([ugdc_um $pad_w] um wide; widest free [ugdc_um $best_w] um)"
  }
  return $best
}

# The via that joins a strap to a met3 VDDL stripe: the tech LEF's M2M3_PR_R (met2 pad
# 0.37 x 0.28 um, the strap's height; met3 pad 0.33 um).
proc ugdc_strap_via {} {
  set via [[[ord::get_db] getTech] findVia M2M3_PR_R]
  if { $via eq "NULL" } { error "ugdc: no via M2M3_PR_R in the tech LEF" }
  return $via
}

# Per layer {layer {x0 y0 x1 y1} ...} of a via (dbSBox) in the block.
proc ugdc_via_boxes {w} {
  set v [$w getTechVia]
  if { $v eq "NULL" } { set v [$w getBlockVia] }
  if { $v eq "NULL" } { return {} }
  lassign [$w getViaXY] vx vy
  set out {}
  foreach b [$v getBoxes] {
    set l [$b getTechLayer]
    if { $l eq "NULL" } { continue }
    lappend out [$l getName] [list [expr {$vx + [$b xMin]}] [expr {$vy + [$b yMin]}] \
                                   [expr {$vx + [$b xMax]}] [expr {$vy + [$b yMax]}]]
  }
  return $out
}

# ---- the VDDL check ----------------------------------------------------------------------
# One line per problem (empty: none). Every instance with a VDDL pin must have it on the
# net VDDL and, once placed, joined to VDDL's special wiring: its met2 strap, or a strap
# it touches by abutment, on a VDDL met2 stripe or under a VDDL via whose met3 lies on a
# VDDL met3 stripe. An instance not yet placed (at the PDN step the placer has not run)
# needs a VDDL met3 stripe along the strap in every row. No VPWR cell (VPWR pin on
# another net than VDDL) may drive or load a net that swings to VDDL: one on a VDDL-level
# pin of our cells, or driven by a cell whose VPWR is VDDL (a VDDL domain's logic).
proc ugdc_vddl_problems {} {
  set block [ord::get_db_block]
  set out {}
  set vddl [$block findNet VDDL]
  set insts [ugdc_vddl_insts]
  if { $vddl eq "NULL" } {
    foreach i $insts {
      lappend out "[$i getName] [[$i getMaster] getName]: VDDL not reached: the block has no net VDDL"
    }
  } else {
    set pins 0
    foreach bt [$vddl getBTerms] { incr pins [llength [$bt getBPins]] }
    if { $pins == 0 } {
      lappend out "VDDL: the block has no VDDL pin (nothing brings VDDL in)"
    }
    # VDDL's special wiring: met2 and met3 wires, and the met2 of every via whose met3
    # lies on a met3 wire (a via from a strap up to a stripe)
    set m2 [ugdc_swire_rects $vddl met2]
    set m3 [ugdc_swire_rects $vddl met3]
    set vias {}
    foreach sw [$vddl getSWires] {
      foreach w [$sw getWires] { if { [$w isVia] } { lappend vias [ugdc_via_boxes $w] } }
    }
    set seeds $m2
    foreach v $vias {
      if { ![dict exists $v met2] || ![dict exists $v met3] } { continue }
      foreach s $m3 {
        if { [ugdc_inside [dict get $v met3] $s] } { lappend seeds [dict get $v met2]; break }
      }
    }
    # straps of the placed instances; flood from the seeds over touching met2
    set rects {}; set owner {}
    set unplaced {}
    foreach i $insts {
      if { ![$i isPlaced] } { lappend unplaced $i; continue }
      foreach r [ugdc_strap_rects $i] { lappend rects $r; lappend owner [$i getName] }
    }
    set n [llength $rects]
    set reached [lrepeat $n 0]
    set todo $seeds
    while { [llength $todo] > 0 } {
      set a [lindex $todo end]
      set todo [lrange $todo 0 end-1]
      for {set k 0} {$k < $n} {incr k} {
        if { ![lindex $reached $k] && [ugdc_touch $a [lindex $rects $k]] } {
          lset reached $k 1
          lappend todo [lindex $rects $k]
        }
      }
    }
    set on [dict create]
    for {set k 0} {$k < $n} {incr k} {
      if { [lindex $reached $k] } { dict set on [lindex $owner $k] 1 }
    }
    foreach i $insts {
      set name [$i getName]
      set what "[$i getName] [[$i getMaster] getName]"
      set net [[$i findITerm VDDL] getNet]
      if { $net ne $vddl } {
        lappend out "$what: VDDL pin on [expr {$net eq "NULL" ? "no net" : "net [$net getName]"}], not VDDL"
      } elseif { [$i isPlaced] && ![dict exists $on $name] } {
        lappend out "$what: VDDL not reached: its strap meets no VDDL stripe or via"
      }
    }
    # not placed yet: every row needs a met3 stripe along the strap
    if { [llength $unplaced] > 0 } {
      set m [[lindex $unplaced 0] getMaster]
      set bare {}
      foreach row [$block getRows] {
        set rb [$row getBBox]
        set H [$m getHeight]
        foreach g [ugdc_strap $m] {
          set yc [expr {([$g yMin] + [$g yMax]) / 2}]
          if { [$row getOrient] in {MX R180} } { set yc [expr {$H - $yc}] }
          set band [list [$rb xMin] [expr {[$rb yMin] + $yc}] [$rb xMax] [expr {[$rb yMin] + $yc}]]
        }
        set ok [ugdc_covers $m3 $band]
        if { !$ok } { lappend bare [$row getName] }
      }
      if { [llength $bare] > 0 } {
        foreach i $unplaced {
          lappend out "[$i getName] [[$i getMaster] getName]: VDDL not reached: not placed, and\
            [llength $bare] rows ([lrange $bare 0 3][expr {[llength $bare] > 4 ? " ..." : ""}])\
            have no VDDL met3 stripe along the strap"
        }
      }
    }
  }
  # VPWR cells on VDDL-swing nets
  set level [ugdc_level_iterms]
  foreach net [$block getNets] {
    set cause [ugdc_vddl_swing $net $level]
    if { $cause eq "" } { continue }
    foreach it [$net getITerms] {
      if { [dict exists $level $it] } { continue }
      set i [$it getInst]
      set s [ugdc_supply $i]
      if { $s ne "" && $s ne "VDDL" } {
        lappend out "[$i getName] [[$i getMaster] getName]: VPWR cell (VPWR on $s) on\
          VDDL-swing net [$net getName] ($cause), its pin [[$it getMTerm] getName]"
      }
    }
  }
  return $out
}

# 1 if the rectangles rects together cover the horizontal line {x0 y x1 y}
proc ugdc_covers {rects line} {
  lassign $line x0 y x1
  set spans {}
  foreach r $rects {
    if { [lindex $r 1] <= $y && $y <= [lindex $r 3] } { lappend spans [list [lindex $r 0] [lindex $r 2]] }
  }
  foreach s [lsort -integer -index 0 $spans] {
    if { [lindex $s 0] > $x0 } { break }
    set x0 [expr {max($x0, [lindex $s 1])}]
  }
  return [expr {$x0 >= $x1}]
}

# {iterm 1 ...}: the VDDL-level pins of the crossing instances
proc ugdc_level_iterms {} {
  set level [dict create]
  foreach i [ugdc_crossing_insts] {
    foreach p [ugdc_vddl_pins [[$i getMaster] getName]] {
      set it [$i findITerm $p]
      if { $it ne "NULL" } { dict set level $it 1 }
    }
  }
  return $level
}

# Why a signal net swings to VDDL ("" if it does not): a VDDL-level pin of ours is on it,
# a cell whose VPWR is VDDL (a VDDL domain's logic) drives it, or a block port drives it
# and such a cell loads it (a VDDL domain's input).
# (level: ugdc_level_iterms, passed in by a caller that asks for many nets)
proc ugdc_vddl_swing {net {level ""}} {
  if { [$net getSigType] in {POWER GROUND} } { return "" }
  if { $level eq "" } { set level [ugdc_level_iterms] }
  set vddl_load ""
  foreach it [$net getITerms] {
    if { [dict exists $level $it] } {
      return "a VDDL-level pin of [[$it getInst] getName]"
    }
    if { [ugdc_supply [$it getInst]] eq "VDDL" } {
      if { [$it isOutputSignal] } { return "driven by [[$it getInst] getName], a cell on VDDL" }
      set vddl_load [[$it getInst] getName]
    }
  }
  if { $vddl_load ne "" && [llength [$net getBTerms]] > 0 } {
    set driven 0
    foreach it [$net getITerms] { if { [$it isOutputSignal] } { set driven 1 } }
    if { !$driven } { return "a port into $vddl_load, a cell on VDDL" }
  }
  return ""
}

# the net on inst's VPWR pin ("" if it has none or it is unconnected)
proc ugdc_supply {inst} {
  set it [$inst findITerm VPWR]
  if { $it eq "NULL" || [$it getNet] eq "NULL" } { return "" }
  return [[$it getNet] getName]
}

# Run the check in a flow hook: print each problem and stop the flow if there is one.
proc ugdc_vddl_check {stage} {
  set problems [ugdc_vddl_problems]
  foreach p $problems { puts "UGDC-VDDL-PROBLEM $p" }
  if { [llength $problems] > 0 } {
    error "ugdc: VDDL check after $stage: [llength $problems] problem(s), listed above\
      (UGDC-VDDL-PROBLEM)"
  }
  puts "ugdc: VDDL check after $stage: every VDDL pin reached, no VPWR cell on a VDDL-swing net"
}

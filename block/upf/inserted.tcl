# FOOTPRINT_TCL: the floorplan step sources this right after initialize_floorplan, where
# OpenROAD evaluated the UPF (block/upf/upf.tcl) and inserted its cells, and before the
# step's timing repair. It
#  1. rebuilds the rows: initialize_floorplan cuts every row within 6 rows (its -gap,
#     at least one row) above and below a domain's area and keeps only rows beside an
#     area or inside it, so domains that are bands of whole rows (block/upf/ugdc_upf.upf)
#     leave the core without rows. The rows come back as initialize_floorplan first made
#     them (full width, R0/MX alternating from the core's bottom); the domains' regions
#     (dbRegion, one box each) keep their cells in their bands;
#  2. prints what OpenROAD inserted (ugdc-inserted lines, read by ugdc.upfblock);
#  3. keeps the crossing instances (ugdc_keep_crossing, orfs/ugdc.tcl: a shifter, X = A,
#     must not be removed as a buffer) and every net of a PD_L instance dont_touch: a
#     resizer buffer is a VPWR cell and belongs on no VDDL-level net.
set block [ord::get_db_block]
set db [ord::get_db]

# ---- 1. rows
set site NULL
foreach lib [$db getLibs] {
  set s [$lib findSite $::env(PLACE_SITE)]
  if { $s ne "NULL" } { set site $s; break }
}
if { $site eq "NULL" } { error "ugdc: no site $::env(PLACE_SITE)" }
lassign $::env(CORE_AREA) cx0 cy0 cx1 cy1
set dbu [$block getDbUnitsPerMicron]
set x0 [expr {round($cx0 * $dbu)}]
set y0 [expr {round($cy0 * $dbu)}]
set sw [$site getWidth]
set sh [$site getHeight]
set nx [expr {(round($cx1 * $dbu) - $x0) / $sw}]
set ny [expr {(round($cy1 * $dbu) - $y0) / $sh}]
set kept [llength [$block getRows]]
foreach r [$block getRows] { odb::dbRow_destroy $r }
for {set k 0} {$k < $ny} {incr k} {
  odb::dbRow_create $block ROW_$k $site $x0 [expr {$y0 + $k * $sh}] \
    [expr {$k % 2 ? "MX" : "R0"}] HORIZONTAL $nx $sw
}
puts "ugdc: rows rebuilt: $ny rows of $nx sites (initialize_floorplan left $kept)"
# every region a band of whole rows, its edges on row boundaries
foreach r [$block getRegions] {
  foreach b [$r getBoundaries] {
    foreach y [list [$b yMin] [$b yMax]] {
      # on a row boundary, and one with an R0 row above it: a VGND rail (R0 rows have
      # VGND at the bottom, MX rows at the top), where the two domains' wells part
      if { ($y - $y0) % $sh != 0 || (($y - $y0) / $sh) % 2 != 0 } {
        error "ugdc: region [$r getName] edge y = [expr {double($y) / $dbu}] um is not on\
          a VGND rail (an even row boundary)"
      }
    }
    puts "ugdc-region [$r getName] rows [expr {([$b yMin] - $y0) / $sh}] to\
      [expr {([$b yMax] - $y0) / $sh - 1}]"
  }
}

# ---- 2. what the UPF inserted
proc ugdc_group_name {inst} {
  set g [$inst getGroup]
  return [expr {$g eq "NULL" ? "PD_TOP" : [$g getName]}]
}
# OpenROAD names an inserted cell after the pins it joins, hierarchy and all (u_l/_42__A_N_
# u_h/hold$_DFF_P__Q_level_shifter); the hierarchical write_verilog keeps only the part
# after the last "/", where two shifters on one net collide. Each gets a flat name of its
# own here: ugdc_<cell>__<input net>[_k], its output net <name>_X.
set renamed 0
foreach i [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
             [$block getInsts]] {
  set m [[$i getMaster] getName]
  if { ![string match ugdc__* $m] || [$i getName] eq "u_ls_clk" || ![string match */* [$i getName]] } {
    continue
  }
  set a [[$i findITerm A] getNet]
  set base "ugdc_[string range $m 6 end]__[string trim [regsub -all {[^A-Za-z0-9]+} [$a getName] _] _]"
  set name $base
  for {set k 0} {[$block findInst $name] ne "NULL"} {incr k} { set name ${base}_$k }
  $i rename $name
  set x [[$i findITerm X] getNet]
  if { $x ne "NULL" && [string match */* [$x getName]] } { $x rename ${name}_X }
  incr renamed
}
puts "ugdc: $renamed inserted cells renamed"
foreach i [$block getInsts] {
  set m [[$i getMaster] getName]
  if { [string match ugdc__* $m] } {
    set pins {}
    foreach it [$i getITerms] {
      if { [$it getSigType] ne "SIGNAL" } { continue }
      set n [$it getNet]
      lappend pins "[[$it getMTerm] getName]=[expr {$n eq "NULL" ? "-" : [$n getName]}]"
    }
    puts "ugdc-inserted [$i getName] $m [ugdc_group_name $i] [join $pins ,]"
  }
}

# ---- 3. dont_touch: the crossing cells and their VDDL-level nets (the fragment's
# ugdc_keep_crossing), and every net of PD_L (its logic is VDDL: no VPWR buffer there)
source [file join [file dirname [info script]] .. .. orfs ugdc.tcl]
ugdc_keep_crossing
set nt 0
foreach i [$block getInsts] {
  if { [ugdc_group_name $i] ne "PD_L" } { continue }
  foreach it [$i getITerms] {
    set n [$it getNet]
    if { [$it getSigType] ne "SIGNAL" || $n eq "NULL" || [$n isDoNotTouch] } { continue }
    $n setDoNotTouch 1
    incr nt
  }
}
puts "ugdc: dont_touch on $nt nets of PD_L"

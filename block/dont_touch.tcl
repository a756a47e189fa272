# PRE_FLOORPLAN hook (the first OpenROAD step; dont_touch is stored in the odb and holds
# for every later step). Keeps the hand-instantiated domain-crossing instances (the
# resizer must not remove a shifter or an isolation cell: X = A looks like a buffer, and
# isoand/isoor like plain gates) and the VDDL-domain nets on them (the input of a
# low-to-high shifter, the output of a high-to-low one: a VPWR-supplied buffer must not
# go on a net that swings to VDDL).
source [file join [file dirname [info script]] crossing.tcl]

set n_nets 0
set insts [ugdc_crossing_insts]
foreach inst $insts {
  $inst setDoNotTouch 1
  foreach pin [ugdc_vddl_pins [[$inst getMaster] getName]] {
    set net [[$inst findITerm $pin] getNet]
    if { $net ne "NULL" && ![$net isDoNotTouch] } {
      $net setDoNotTouch 1
      incr n_nets
    }
  }
}
puts "ugdc: dont_touch on [llength $insts] crossing instances and $n_nets VDDL-domain nets"

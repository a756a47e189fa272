# PRE_FLOORPLAN hook (the first OpenROAD step; dont_touch is stored in the odb and holds
# for every later step). Keeps the hand-placed domain-crossing instances and their
# VDDL-domain input nets: the resizer must not remove a shifter (its function, X = A,
# looks like a buffer) nor put a VPWR-supplied buffer on a net that swings to VDDL.
source [file join [file dirname [info script]] crossing.tcl]

set n_nets 0
foreach inst [ugdc_crossing_insts] {
  $inst setDoNotTouch 1
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if { $net ne "NULL" && [$it isInputSignal] } {
      $net setDoNotTouch 1
      incr n_nets
    }
  }
}
foreach inst [ugdc_output_insts] {
  $inst setDoNotTouch 1
}
puts "ugdc: dont_touch on [llength [ugdc_crossing_insts]] crossing instances,\
 $n_nets VDDL-domain nets, [llength [ugdc_output_insts]] output instances"

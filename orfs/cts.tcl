# PRE_CTS_TCL of the ugdc fragment: the design's own hook first; then, where a clock
# enters at VDDL (its source net swings to VDDL, ugdc_vddl_swing: it feeds a shifter's
# VDDL-level input or a VDDL domain's logic), clock tree synthesis is given the clock
# nets after the shifters instead, and a generated clock's own net: CTS buffers a
# clock net with VPWR buffers, which belong on no VDDL net, and its dont_touch does not
# stop it. Clocks that enter at VPWR keep their source net. A design that sets CTS_ARGS
# itself keeps them.
source [file join [file dirname [info script]] ugdc.tcl]
ugdc_design_hook PRE_CTS_TCL

proc ugdc_clock_source_net {src} {
  set block [ord::get_db_block]
  set name [get_full_name $src]
  set bt [$block findBTerm $name]
  if { $bt ne "NULL" } { return [$bt getNet] }
  set k [string last / $name]
  set inst [$block findInst [string range $name 0 [expr {$k - 1}]]]
  if { $inst eq "NULL" } { return NULL }
  set it [$inst findITerm [string range $name [expr {$k + 1}] end]]
  return [expr {$it eq "NULL" ? "NULL" : [$it getNet]}]
}

if { ![info exists ::env(CTS_ARGS)] || [string trim $::env(CTS_ARGS)] eq "" } {
  set nets {}
  set shifted 0
  set level [ugdc_level_iterms]
  foreach clk [all_clocks] {
    foreach src [get_property $clk sources] {
      set net [ugdc_clock_source_net $src]
      if { $net eq "NULL" } { continue }
      if { [ugdc_vddl_swing $net $level] eq "" } { lappend nets [$net getName]; continue }
      # a VDDL clock: the trees go after the shifters it feeds (none: a VDDL domain's
      # own clock, whose sinks the VDDL input drives as it is)
      incr shifted
      foreach it [$net getITerms] {
        if { ![dict exists $level $it] } { continue }
        foreach o [[$it getInst] getITerms] {
          if { [$o isOutputSignal] && [$o getNet] ne "NULL" } { lappend nets [[$o getNet] getName] }
        }
      }
    }
  }
  if { $shifted > 0 && [llength $nets] > 0 } {
    set args [list -sink_clustering_enable -repair_clock_nets -clk_nets [lsort -unique $nets]]
    foreach {var flag} {CTS_BUF_DISTANCE -distance_between_buffers
                        CTS_CLUSTER_SIZE -sink_clustering_size
                        CTS_CLUSTER_DIAMETER -sink_clustering_max_diameter
                        CTS_BUF_LIST -buf_list CTS_LIB_NAME -library} {
      if { [info exists ::env($var)] && $::env($var) ne "" } { lappend args $flag $::env($var) }
    }
    set ::env(CTS_ARGS) $args
    puts "ugdc: CTS on the clock nets after the VDDL clock shifters: [lsort -unique $nets]"
  }
}

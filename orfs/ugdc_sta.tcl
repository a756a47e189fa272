# ugdc_sta.tcl: read a block that uses ugdc cells into OpenSTA (sta) or OpenROAD, one
# corner per PVT of the sign-off set, each with the ugdc Liberty file README's rule picks.
#
# Set before sourcing:
#   ugdc_vddl     {lowest highest} VDDL of the block, volts
#   ugdc_netlist  the block's Verilog (e.g. ORFS's 6_final.v)
#   ugdc_top      its top module
# Optional:
#   ugdc_root     the ugdomaincross checkout (default: the folder above this script's)
#   ugdc_hs_lib   the hs Liberty read beside ours at every corner (default: the
#                 platform's tt one under $FLOW_HOME, the only one ORFS reads)
# On success the design is linked (read SDC/SPEF and report as usual) and $ugdc_corners
# is a dict {corner file}; on any problem, one line each on stderr, then exit 1.
#
# The sign-off set is whatever lib/ugdc__<pvt>_lv<V>v<VV>.lib holds: no PVT or voltage is
# typed here, so a point added to char/corners.yaml counts once its file is written.
# Rule (README, "Which file for a block whose VDDL is X"): slow (ss_*) and typical (tt_*)
# PVTs take the point at or below the block's lowest VDDL (a shifter only gets slower as
# VDDL falls), the fast one (ff_*) the point at or above its highest. A file leaves out
# every cell whose minimum VDDL is above its own, so the masters are checked first:
# OpenSTA would stop at link_design with "Liberty cell ... for corner ss/min not found",
# which names neither the rule nor a way out.

namespace eval ugdc_sta {
    # at source time [info script] is this file; inside a later call it may not be
    variable here [file dirname [file normalize [info script]]]
}

proc ugdc_sta::fail {lines} {
    foreach l $lines { puts stderr "ugdc: $l" }
    # exit, not error: under `sta -exit` or a flow's script an error can leave the run
    # going on (or at a prompt) with half a design; sign-off must stop here
    exit 1
}

# a voltage as the user wrote it, two decimals where that loses nothing
proc ugdc_sta::volts {v} {
    set s [format %.2f $v]
    if {double($s) != double($v)} { set s [format %g $v] }
    return $s
}

# the ugdc masters a Verilog netlist instantiates
proc ugdc_sta::masters {path} {
    set f [open $path]
    set t [read $f]
    close $f
    # escaped identifiers (\u_l/x[0] ) may hold anything but blanks: out first, so a '/'
    # inside one cannot open a comment; then comments, so a commented-out cell is no use
    regsub -all {\\\S+} $t { esc_id } t
    regsub -all {/\*.*?\*/} $t { } t
    regsub -all -line {//.*$} $t { } t
    # an instance is "master [#(...)] name (": a master followed by an identifier or '#'
    set found {}
    foreach {- m} [regexp -all -inline {(?:^|[\s;])(ugdc__[A-Za-z0-9_$]+)\s+(?=[A-Za-z_#])} $t] {
        dict set found $m 1
    }
    return [lsort [dict keys $found]]
}

# the ugdc cells a Liberty file holds (read once per file)
proc ugdc_sta::cells {path} {
    variable lib_cells
    if {![info exists lib_cells($path)]} {
        set f [open $path]
        set t [read $f]
        close $f
        set c {}
        foreach {- n} [regexp -all -inline {\mcell\s*\(\s*"?(ugdc__[A-Za-z0-9_]+)"?\s*\)} $t] {
            dict set c $n 1
        }
        set lib_cells($path) $c
    }
    return $lib_cells($path)
}

proc ugdc_sta::run {} {
    variable here
    set bad {}
    foreach {var what} {ugdc_vddl "{lowest highest} VDDL of the block, volts"
                        ugdc_netlist "the block's Verilog netlist"
                        ugdc_top "its top module"} {
        if {![info exists ::$var]} { lappend bad "set $var ($what) before sourcing [file tail [info script]]" }
    }
    if {$bad ne {}} { fail $bad }

    # a block on one VDDL may give it once
    set vddl $::ugdc_vddl
    if {[llength $vddl] == 1} { lappend vddl [lindex $vddl 0] }
    lassign $vddl lo hi
    if {[llength $vddl] != 2 || ![string is double -strict $lo] || ![string is double -strict $hi]
        || $lo <= 0 || $lo > $hi} {
        fail [list "ugdc_vddl must be {lowest highest} in volts, lowest <= highest; got {$::ugdc_vddl}"]
    }
    set block "block VDDL [volts $lo] V"
    if {$lo != $hi} { set block "block VDDL [volts $lo]-[volts $hi] V" }

    set root [file dirname $here]
    if {[info exists ::ugdc_root]} { set root $::ugdc_root }
    if {[info exists ::ugdc_hs_lib]} {
        set hs $::ugdc_hs_lib
    } elseif {[info exists ::env(FLOW_HOME)]} {
        set hs $::env(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
    } else {
        fail [list "set ugdc_hs_lib (the hs Liberty) or FLOW_HOME (OpenROAD-flow-scripts' flow folder)"]
    }
    foreach {p what} [list $hs "hs Liberty (ugdc_hs_lib)" $::ugdc_netlist "netlist (ugdc_netlist)"] {
        if {![file isfile $p]} { lappend bad "$what not found: $p" }
    }
    # OpenROAD links against LEF masters; say so now rather than after every Liberty read
    set openroad [expr {[info commands ::ord::db_has_tech] ne {}}]
    if {$openroad} {
        if {![ord::db_has_tech]} {
            lappend bad "OpenROAD links against LEF: read the tech LEF, the hs LEF and our cells' LEFs (cells/*/ugdc__*.lef) before sourcing [file tail [info script]]"
        } elseif {[ord::get_db_block] ne "NULL"} {
            lappend bad "a design is already loaded; this script reads ugdc_netlist itself: source it in a fresh session"
        }
    }
    if {$bad ne {}} { fail $bad }

    # the points: {pvt {volts file ...}}, from the file names alone
    set points {}
    foreach path [lsort [glob -nocomplain -directory [file join $root lib] ugdc__*_lv*.lib]] {
        if {![regexp {^ugdc__(.+)_lv(\d+)v(\d+)\.lib$} [file tail $path] - pvt vi vf]} {
            lappend bad "cannot read a PVT and VDDL from the name $path (expected ugdc__<pvt>_lv<V>v<VV>.lib)"
            continue
        }
        dict lappend points $pvt [list "$vi.$vf" $path]
    }
    if {$points eq {} && $bad eq {}} {
        lappend bad "no Liberty point lib/ugdc__<pvt>_lv<V>v<VV>.lib under $root (set ugdc_root to the checkout)"
    }
    if {$bad ne {}} { fail $bad }

    # choose per PVT; the role comes from the process letters the name starts with
    set chosen {}
    foreach pvt [lsort [dict keys $points]] {
        set pts [lsort -real -index 0 [dict get $points $pvt]]
        set listed "[join [lmap p $pts {lindex $p 0}] {, }] V"
        set process [lindex [split $pvt _] 0]
        if {$process ni {ss tt ff}} {
            lappend bad "cannot tell the role of PVT $pvt from its process '$process' (ss and tt: setup, ff: hold)"
            continue
        }
        set pick {}
        if {$process eq "ff"} {
            # the lowest point at or above the highest VDDL: fastest shifting, for hold
            foreach p $pts {
                if {[lindex $p 0] >= $hi} { set pick $p; break }
            }
            set side "at or above the block's highest VDDL"
        } else {
            # the highest point at or below the lowest VDDL: slowest shifting, for setup
            foreach p $pts {
                if {[lindex $p 0] <= $lo} { set pick $p }
            }
            set side "at or below the block's lowest VDDL"
        }
        if {$pick eq {}} {
            lappend bad "$pvt has no point $side ($block); its points: $listed"
            continue
        }
        dict set chosen $pvt [list $side {*}$pick]
    }

    # every ugdc master the netlist uses must be in every chosen file. OpenROAD's
    # link_design asks more: every cell of every Liberty file read, used or not, at every
    # corner (OpenSTA's checkLibertyCorners; sta itself checks the instances' cells only)
    set used [masters $::ugdc_netlist]
    set want $used
    if {$openroad} {
        dict for {pvt c} $chosen { lappend want {*}[dict keys [cells [lindex $c 2]]] }
        set want [lsort -unique $want]
    }
    dict for {pvt c} $chosen {
        lassign $c side v path
        foreach m $want {
            if {[dict exists [cells $path] $m]} continue
            if {$m ni $used} {
                set has [lmap {p c2} $chosen {expr {[dict exists [cells [lindex $c2 2]] $m]
                    ? [file tail [lindex $c2 2]] : [continue]}}]
                lappend bad "$m is not in [file tail $path] (corner $pvt, $block) but is in [join $has {, }]; the block does not use it, but OpenROAD links every cell of every Liberty file at every corner: source this script in sta"
                continue
            }
            # the nearest point of the same PVT that has it: where the block's VDDL
            # would have to reach for this cell to be signed off here
            set best {}
            foreach p [lsort -real -index 0 [dict get $points $pvt]] {
                lassign $p pv pp
                if {![dict exists [cells $pp] $m]} continue
                set d [expr {abs($pv - $v)}]
                if {$best eq {} || $d < [lindex $best 0]} { set best [list $d $pp] }
            }
            set tail [expr {$best eq {} ? "no point of $pvt has it"
                : "the nearest point that has it: [string range [file rootname [file tail [lindex $best 1]]] 6 end]"}]
            lappend bad "$m is not in [file tail $path] (corner $pvt, $block); $tail"
        }
    }
    if {$bad ne {}} { fail $bad }

    define_corners {*}[dict keys $chosen]
    # OpenSTA 3 wants -corner on every read once there are several corners, so the hs
    # file is read once per corner, and each read after the first draws warning 1140
    # ("library ... already exists"): expected here, so hushed for those reads alone
    set hush [expr {![sta::is_suppressed 1140]}]
    set first 1
    set ::ugdc_corners {}
    dict for {pvt c} $chosen {
        lassign $c side v path
        if {!$first && $hush} { suppress_msg 1140 }
        read_liberty -corner $pvt $hs
        if {!$first && $hush} { unsuppress_msg 1140 }
        set first 0
        read_liberty -corner $pvt $path
        dict set ::ugdc_corners $pvt $path
        puts "ugdc: corner $pvt (the point $side, $block) read $path"
    }
    read_verilog $::ugdc_netlist
    link_design $::ugdc_top
}

ugdc_sta::run

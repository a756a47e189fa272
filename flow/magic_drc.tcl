# Magic DRC, style drc(full), of one GDS top cell; run by ugdc.drc with the kit magicrc.
# Writes to $::env(UGDC_OUT): "<count>", one line "<count>\t<rule>" per error type, one
# line "@\t<x0> <y0> <x1> <y1>\t<rule>" per error box (um, in the top cell), and "end":
# ugdc.drc reads a result only when it is whole.
# Counting uses `drc listall why`, which sees errors inside subcells too.
set top $::env(UGDC_TOP)
set out $::env(UGDC_OUT)
source [file join [file dirname [info script]] load_gds.tcl]
drc style drc(full)
drc check
drc catchup
set um [cif scale out]   ;# um per internal unit
set total 0
set lines {}
set at {}
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    lappend lines "$n\t$why"
    foreach b $boxes {
        set xy {}
        foreach v $b { lappend xy [format %.4f [expr {$v * $um}]] }
        lappend at "@\t[join $xy { }]\t$why"
    }
}
set f [open $out.tmp w]
puts $f $total
foreach l $lines { puts $f $l }
foreach l $at { puts $f $l }
puts $f end
close $f
file rename -force $out.tmp $out
quit -noprompt

# Magic DRC, style drc(full), of one GDS top cell; run by ugdc.drc with the kit magicrc.
# Writes "<count>" then one line per error type to $::env(UGDC_OUT).
# Counting uses `drc listall why`, which sees errors inside subcells too.
set top $::env(UGDC_TOP)
set out $::env(UGDC_OUT)
source [file join [file dirname [info script]] load_gds.tcl]
drc style drc(full)
drc check
drc catchup
set total 0
set lines {}
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    lappend lines "$n\t$why"
}
set f [open $out.tmp w]
puts $f $total
foreach l $lines { puts $f $l }
close $f
file rename -force $out.tmp $out
quit -noprompt

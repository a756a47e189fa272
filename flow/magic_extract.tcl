# Magic batch extraction of one cell; run by ugdc.extract with the kit magicrc.
# In:  UGDC_GDS, UGDC_TOP; UGDC_PORTS: port names in the CDL's .subckt order.
# Out: UGDC_OUT/<top>.lvs.spice and <top>.pex.spice; .ext/.sim/.res.ext in UGDC_OUT/ext.
# Every failure prints a UGDC-ERROR line; the caller treats a missing netlist as failure.
set top $::env(UGDC_TOP)
set out $::env(UGDC_OUT)
set ext [file join $out ext]
file mkdir $ext
set ugdc_writable 1
source [file join [file dirname [info script]] load_gds.tcl]

# Ports are made on the top cell (the GDS pin labels) and given the CDL's order, before
# anything is flattened: `port makeall` after a flatten has crashed Magic (signal 11).
proc index_ports {cell} {
    set i 1
    foreach name $::env(UGDC_PORTS) {
        if {[catch {port $name index $i} err]} {
            puts stderr "UGDC-ERROR: no port '$name' in $cell: $err"
            quit -noprompt
        }
        incr i
    }
}
index_ports $top

proc write_netlist {cell kind} {
    global out
    set tmp [file join $out $cell.$kind.spice.tmp]
    ext2spice -p [file join $out ext] -o $tmp
    if {![file exists $tmp]} {
        puts stderr "UGDC-ERROR: ext2spice wrote no $kind netlist for $cell"
        quit -noprompt
    }
    file rename -force $tmp [file join $out $cell.$kind.spice]
    puts "UGDC-OK $kind [file join $out $cell.$kind.spice]"
}

# 1. LVS netlist: hierarchical, unflattened.
cd $ext
extract path $ext
extract all
ext2spice lvs
write_netlist $top lvs

# 2. Parasitic netlist from a flattened copy. The hierarchical cell is renamed so the
#    flat copy keeps the cell's own name (the subckt name simulation benches call).
load $top
if {[catch {cellname rename $top ${top}_hier} err] || [cellname list exists $top] != 0} {
    puts stderr "UGDC-ERROR: cannot rename $top before flattening: $err"
    quit -noprompt
}
select top cell
flatten $top
load $top
select top cell
index_ports $top
extract all
ext2sim labels on
ext2sim -p $ext
extresist tolerance 10
extresist
ext2spice lvs
ext2spice cthresh 0.01
ext2spice extresist on
write_netlist $top pex
quit -noprompt

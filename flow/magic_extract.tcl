# Magic batch extraction of one cell; run by ugdc.extract with the kit magicrc.
# UGDC_GDS, UGDC_TOP: input; UGDC_PORTS: port names in the CDL's order; UGDC_DIR: output dir.
# 1. LVS netlist: indexed ports, extract all, ext2spice lvs; hierarchical, unflattened.
set top $::env(UGDC_TOP)
set dir $::env(UGDC_DIR)
source [file join [file dirname [info script]] load_gds.tcl]
# every pin label from the GDS is a port already; give them the CDL's order
set i 1
foreach name $::env(UGDC_PORTS) {
    if {[catch {port $name index $i} err]} {
        puts stderr "UGDC-ERROR: no port '$name' in $top: $err"
        quit -noprompt
    }
    incr i
}
cd $dir
extract path $dir
extract all
ext2spice lvs
ext2spice -p $dir -o $dir/$top.lvs.spice.tmp
file rename -force $dir/$top.lvs.spice.tmp $dir/$top.lvs.spice
puts "UGDC-OK lvs $dir/$top.lvs.spice"
quit -noprompt

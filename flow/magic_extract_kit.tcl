# Magic batch extraction of whole GDS cells (run by ugdc.kitextract with the kit magicrc).
# In:  UGDC_GDS (read-only), UGDC_CELLS (cells to extract, each to its own netlist),
#      UGDC_OUT (directory), UGDC_MAKEPORTS (cells whose labels are to become ports:
#      ORFS writes the block's pins as plain text labels). Out: UGDC_OUT/<cell>.spice, hierarchical, `ext2spice lvs`.
# Used on the block's 6_final.gds (cell ugdc_block) and on the kit's hs GDS (the hs cells
# the routed netlist uses, and the hs buffers characterization compares leakage with:
# the kit ships no hs schematic here).
# Every failure prints a UGDC-ERROR line; the caller treats a missing netlist as failure.
set out $::env(UGDC_OUT)
set ext [file join $out ext]
file mkdir $ext
gds readonly true
gds read $::env(UGDC_GDS)
foreach cell $::env(UGDC_CELLS) {
    if {[lsearch [cellname list allcells] $cell] < 0} {
        puts stderr "UGDC-ERROR: no cell $cell in $::env(UGDC_GDS)"
        continue
    }
    load $cell
    select top cell
    if {[lsearch [split [expr {[info exists ::env(UGDC_MAKEPORTS)] ? $::env(UGDC_MAKEPORTS) : ""}]] $cell] >= 0} {
        port makeall
        # the schematic's port order, where the caller wrote it (UGDC_OUT/<cell>.ports):
        # the .subckt line then follows it; the caller compares the two orders itself
        set order [file join $out $cell.ports]
        if {[file exists $order]} {
            set f [open $order]
            set names [read $f]
            close $f
            set i 1
            foreach name $names {
                if {[catch {port $name index $i} err]} {
                    puts stderr "UGDC-ERROR: no port '$name' in $cell: $err"
                }
                incr i
            }
        }
    }
    cd $ext
    extract path $ext
    extract all
    ext2spice lvs
    set tmp [file join $out $cell.spice.tmp]
    ext2spice -p $ext -o $tmp
    if {![file exists $tmp]} {
        puts stderr "UGDC-ERROR: ext2spice wrote no netlist for $cell"
        continue
    }
    file rename -force $tmp [file join $out $cell.spice]
    puts "UGDC-OK $cell"
}
quit -noprompt

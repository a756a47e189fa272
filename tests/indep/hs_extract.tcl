# Magic extraction of kit hs cells for the independent bench's calibration: each cell as
# laid out in the hs GDS (read-only), with its wiring capacitance (ext2spice, caps
# above 0 fF, no resistance), the kind of netlist the foundry's tables describe.
# In: GDS, CELLS, OUT (environment). Out: OUT/<cell>.spice.
gds readonly true
gds read $::env(GDS)
file mkdir [file join $::env(OUT) ext]
foreach cell $::env(CELLS) {
    load $cell
    select top cell
    cd [file join $::env(OUT) ext]
    extract path .
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -p . -o [file join $::env(OUT) $cell.spice]
}
quit -noprompt

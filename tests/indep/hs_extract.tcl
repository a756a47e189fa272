# Magic extraction of kit hs cells for the independent bench's calibration: each cell as
# laid out in the hs GDS (read-only; the cells are flat), with the kit magicrc's default
# extraction style, its parasitic capacitance to the substrate (VNB) and between nets
# (ext2spice cthresh 0: every capacitor), no resistance. Measured at the calibration's
# points against the foundry's tables: ugdc.kitextract's hs netlists (`ext2spice lvs`
# alone, no parasitics) are 20-32 % fast at zero load and 21-31 % low in pin
# capacitance; our cells' PEX style (extresist, tolerance 10; cthresh 0.01 fF) puts
# 600-900 ohm of diffusion and local interconnect into these cells' output and supply
# paths, and the foundry's entries come out 10-29 % below the bench's on cell_rise,
# rise_transition and the zero-load points, its pin capacitances 11 % and 23 % below.
# This one: within 11 % everywhere but clkbuf_2's rise (see CALIBRATION_TOL in
# tests/test_indep.py).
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

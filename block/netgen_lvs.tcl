# netgen LVS of the block (run by ugdc.block: netgen -batch source this).
# In: UGDC_LAYOUT (Magic extraction of 6_final.gds), UGDC_SCHEM_SPICE (subcircuit
# netlists: the hs cells extracted from the kit GDS, our cells' hand-written CDL),
# UGDC_SCHEM_V (the routed netlist with supply pins), UGDC_TOP, UGDC_SETUP (kit
# sky130A_setup.tcl), UGDC_REPORT.
set layout [readnet spice $::env(UGDC_LAYOUT)]
set schem -1
foreach f $::env(UGDC_SCHEM_SPICE) {
    if {$schem < 0} {
        set schem [readnet spice $f]
    } else {
        readnet spice $f $schem
    }
}
readnet verilog $::env(UGDC_SCHEM_V) $schem
lvs "$layout $::env(UGDC_TOP)" "$schem $::env(UGDC_TOP)" $::env(UGDC_SETUP) $::env(UGDC_REPORT)
quit

* ugdc__tap_vddl: well tap (substrate to VGND, nwell to VPWR) carrying the met2 VDDL strap.
* Hand-written reference schematic: no devices; VDDL only passes through.
.SUBCKT ugdc__tap_vddl VDDL VGND VPWR
.ENDS

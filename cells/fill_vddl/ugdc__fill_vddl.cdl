* ugdc__fill_vddl: filler carrying the VDDL strap. Hand-written; no devices.
.SUBCKT ugdc__fill_vddl VDDL VGND VNB VPB VPWR
.ENDS

* ugdc__fill_vddl: filler carrying the VDDL strap, with a VDDL decoupling nfet.
* Hand-written reference schematic (not derived from layout). W/L in um.
.SUBCKT ugdc__fill_vddl VDDL VGND VNB VPB VPWR
XMC VGND VDDL VGND VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.50
.ENDS

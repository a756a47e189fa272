* ugdc__ls_hl_1: high-to-low level shifter, X = A; A in the VPWR domain, X in VDDL.
* Hand-written reference schematic (not derived from layout). W/L in um.
.SUBCKT ugdc__ls_hl_1 A VDDL VGND VNB VPB VPWR X
* input inverter on VPWR: AB = !A
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* output inverter on VDDL; MP2 in the row's VPWR nwell (body VPB, source VDDL), 2 fingers
XMN2 X AB VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMP2A X AB VDDL VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
XMP2B X AB VDDL VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
* nfet pull-up, gate A at VPWR level: carries the rise where MP2 is weak, 2 fingers
XMUA VDDL A X VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMUB VDDL A X VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
.ENDS

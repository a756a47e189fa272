* ugdc__ls_lh_1: low-to-high level shifter, X = A; A in the VDDL domain, X in VPWR.
* Hand-written reference schematic (not derived from layout). W/L in um.
.SUBCKT ugdc__ls_lh_1 A VDDL VGND VNB VPB VPWR X
* VDDL inverter: AN = !A; MP0's body is VDDL (its own nwell island)
XMN0 AN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 AN A VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* differential pair: true input pulls OUTB low, complement pulls OUT low
XMN1 OUTB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.80 L=0.15
XMN2 OUT AN VGND VNB sky130_fd_pr__nfet_01v8 W=0.80 L=0.15
* cross-coupled loads
XMP1 OUT OUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP2 OUTB OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter: X = !OUTB = A
XMN3 X OUTB VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMP3 X OUTB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS

* ugdc__ls_lh_1: low-to-high level shifter, X = A; A in the VDDL domain, X in VPWR.
* Hand-written reference schematic (not derived from layout). W/L in um.
.SUBCKT ugdc__ls_lh_1 A VDDL VGND VNB VPB VPWR X
* true input A pulls OUTB low; complement: gate at VDDL, source at A, pulls OUT low
XMN1 OUTB A VGND VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
XMN2 OUT VDDL A VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
* cross-coupled hvt loads, each in series with a pfet gated by its side's input
XMP1 P1 OUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP1S OUT VDDL P1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMP2 P2 OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP2S OUTB A P2 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* output inverter: X = !OUTB = A
XMN3 X OUTB VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMP3 X OUTB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS

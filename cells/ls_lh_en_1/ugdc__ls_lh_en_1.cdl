* ugdc__ls_lh_en_1: enabled low-to-high level shifter, X = A & !SLEEP; A in the VDDL
* domain, SLEEP and X in VPWR; SLEEP = 1 clamps X to 0.
* Hand-written reference schematic (not derived from layout). W/L in um.
.SUBCKT ugdc__ls_lh_en_1 A SLEEP VDDL VGND VNB VPB VPWR X
* true input A pulls OUTB low, through MNS while SB = !SLEEP is high
XMN1 OUTB A NS VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
XMNS NS SB VGND VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
* complement: gate at VDDL, source at A, pulls OUT low
XMN2 OUT VDDL A VNB sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
* cross-coupled hvt loads, each in series with a pfet gated by its side's input
XMP1 P1 OUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP1S OUT VDDL P1 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMP2 P2 OUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP2S OUTB A P2 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* clamp: SB low holds OUTB at VPWR (hvt: off across VPWR while OUTB is low)
XMPC OUTB SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* SB = !SLEEP on VPWR (hvt pfet: off across VPWR while isolated)
XMNI SB SLEEP VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMPI SB SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output inverter: X = !OUTB
XMN3 X OUTB VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
XMP3 X OUTB VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS

* ugdc__isoor_1: isolation cell, X = A | SLEEP (SLEEP = 1 clamps X to 1), VPWR domain.
* Hand-written reference schematic (not derived from layout). W/L in um.
.SUBCKT ugdc__isoor_1 A SLEEP VDDL VGND VNB VPB VPWR X
* NOR2 into Y: A's pfet in series with SLEEP's, so SLEEP = 1 cuts it from VPWR
XMPS PS SLEEP VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XMPA Y A PS VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMNS Y SLEEP VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
XMNO X Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
XMPO X Y VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ENDS

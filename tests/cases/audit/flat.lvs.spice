* an LVS netlist that is really a flattened parasitic one
.subckt top A Y VSS
X0 Y.t0 A.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y Y.t0 12.5
C0 Y VSS 0.1f
X1 inv1/Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

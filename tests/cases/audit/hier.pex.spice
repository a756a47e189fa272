* a parasitic netlist that kept a subcircuit
.subckt top A Y VSS
Xinv A Y VSS inv
R0 Y Y.t0 1.5
.ends
.subckt inv A Y VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

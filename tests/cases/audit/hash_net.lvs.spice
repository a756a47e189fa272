* a port carrying #, and a labelled net split by Magic into OUT#0
.subckt bad A OUT VSS B#1
X0 OUT#0 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 OUT OUT#0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

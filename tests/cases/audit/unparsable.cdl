* line 3 is not SPICE
.subckt top A Y
1X0 Y A sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* zero length in pico units
.subckt zl d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0p
.ends

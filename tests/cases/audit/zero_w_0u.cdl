* zero width in micro units
.subckt zw d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=0u l=0.15
.ends

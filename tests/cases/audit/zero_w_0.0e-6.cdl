* exponent form on a continuation line
.subckt zw d g s b
X1 d g s b sky130_fd_pr__special_nfet_01v8
+ l=0.15
+ w=0.0e-6
.ends

* upper-case parameter name, W=0.0
.SUBCKT zw d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_hvt W=0.0 L=0.15
.ENDS

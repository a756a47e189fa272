* bare zero width, M card
.subckt zw d g s b
M1 d g s b nmos w=0 l=0.15u
.ends

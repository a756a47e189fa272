* Magic auto-names on unlabelled internal nodes are fine; w/l with spaces and units
.subckt ok A Y VDD VSS
X0 a_12_34# A VSS VSS sky130_fd_pr__nfet_01v8 w = 0.42u l = 150n
X1 Y a_12_34# VSS VSS sky130_fd_pr__nfet_01v8 ad=0 w=0.42 l=0.15 $ inline comment
.ends

.subckt demo A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
R0 A B 12.5
.ends

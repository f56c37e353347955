.subckt demo A B G H VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=20 l=0.5
X1 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=10 l=0.5
X2 A H B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=20 l=0.5
X3 B G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=20 l=0.5
X4 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=20 l=1
X5 A G B VSS sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=4 as=1 ps=3 w=20 l=0.5
.ends

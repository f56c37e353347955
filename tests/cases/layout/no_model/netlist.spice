.subckt demo A B G VSS
X0 A G B
.ends

* three nfet_01v8 in series on one strip (W 0.65, L 0.15), the two inner
* source/drain regions shared and uncontacted; gates GA above, GB below, GC above
.subckt nfet_01v8_stack3 X Y GA GB GC B
X0 X GA n1 B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 GB n2 B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 n2 GC Y B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

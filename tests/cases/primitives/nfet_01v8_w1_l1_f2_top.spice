* nfet_01v8, long channel: W 1 um, L 1 um, 2 fingers, gate contacts above
.subckt nfet_01v8_w1_l1_f2_top D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1
X1 S G D B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends

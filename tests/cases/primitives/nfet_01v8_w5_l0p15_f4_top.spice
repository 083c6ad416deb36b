* nfet_01v8, W 5 um per finger, 4 fingers, gate contacts above
.subckt nfet_01v8_w5_l0p15_f4_top D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends

* nfet_01v8, W 0.42 um (minimum), L 0.15 um, 1 finger, gate contact above
.subckt nfet_01v8_w0p42_l0p15_f1_top D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* nfet_01v8, W 5 um, L 0.15 um, 1 finger, gate contact below
.subckt nfet_01v8_w5_l0p15_f1_bottom D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends

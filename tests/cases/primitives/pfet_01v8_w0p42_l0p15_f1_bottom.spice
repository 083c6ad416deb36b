* pfet_01v8, W 0.42 um (minimum), L 0.15 um, 1 finger, contact below; body = nwell
.subckt pfet_01v8_w0p42_l0p15_f1_bottom D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

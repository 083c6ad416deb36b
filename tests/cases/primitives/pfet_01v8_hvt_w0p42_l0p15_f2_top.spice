* pfet_01v8_hvt, W 0.42 um (minimum), L 0.15 um, 2 fingers, contacts above
.subckt pfet_01v8_hvt_w0p42_l0p15_f2_top D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 S G D B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

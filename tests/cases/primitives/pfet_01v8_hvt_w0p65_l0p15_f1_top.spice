* pfet_01v8_hvt, W 0.65 um, L 0.15 um, 1 finger, contact above
.subckt pfet_01v8_hvt_w0p65_l0p15_f1_top D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends

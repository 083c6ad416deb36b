* pfet_01v8_hvt, W 5 um, L 0.15 um, 4 fingers, contacts below
.subckt pfet_01v8_hvt_w5_l0p15_f4_bottom D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
X1 S G D B sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
X2 D G S B sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
X3 S G D B sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
.ends

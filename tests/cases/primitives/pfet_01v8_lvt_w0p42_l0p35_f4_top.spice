* pfet_01v8_lvt, W 0.42 um (minimum), L 0.35 um, 4 fingers, contacts above
.subckt pfet_01v8_lvt_w0p42_l0p35_f4_top D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X1 S G D B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X2 D G S B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X3 S G D B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

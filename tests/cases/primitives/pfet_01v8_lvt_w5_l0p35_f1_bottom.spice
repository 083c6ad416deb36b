* pfet_01v8_lvt, W 5 um, L 0.35 um, 1 finger, contact below
.subckt pfet_01v8_lvt_w5_l0p35_f1_bottom D G S B
X0 D G S B sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends

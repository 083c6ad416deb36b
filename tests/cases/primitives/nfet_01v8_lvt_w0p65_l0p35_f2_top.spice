* nfet_01v8_lvt, W 0.65 um, L 0.35 um, 2 fingers, contacts above
.subckt nfet_01v8_lvt_w0p65_l0p35_f2_top D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
X1 S G D B sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends

* nfet_01v8_lvt, W 5 um, L 0.35 um, 4 fingers, contacts below
.subckt nfet_01v8_lvt_w5_l0p35_f4_bottom D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
X1 S G D B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
X2 D G S B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
X3 S G D B sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends

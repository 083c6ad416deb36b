* two pfet_01v8_lvt (W 0.42, L 0.35) sharing gate GA (pads bridged below),
* in series through the contacted, unlabelled middle region
.subckt pfet_01v8_lvt_pair_samegate X Y GA B
X0 X GA m B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X1 m GA Y B sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends

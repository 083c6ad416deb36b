* two pfet_01v8 (W 1, L 0.15) on one strip with a contacted middle region M
* left unconnected by the frame; gates GA and GB both contacted above
.subckt pfet_01v8_stack2_mid X Y GA GB B
X0 X GA M B sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 M GB Y B sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* A transmission gate always on: Y follows A, and every joule reaches the cell
* through its input pin (no supply current but leakage). Used to check that the
* input-pin term of P = Vdd*Idd + sum Vin*Iin - Vout*Iout is counted with the right sign.
.subckt tgate_wire A Y VPWR VGND
Xn A VPWR Y VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp A VGND Y VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

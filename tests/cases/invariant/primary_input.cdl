* A primary input (ci) drives the source-connected input B directly.
* slice_pi has no *.PININFO: ci counts as a primary input because no cell drives it.
.subckt slice_pi a ci y VPWR VGND
Xu_inh a ci y VPWR VGND itsy_sdpl_inhibit_tg
.ends

* slice_pi_decl declares ci CMOS-driven in the netlist.
.subckt slice_pi_decl a ci y VPWR VGND
*.PININFO a:I ci:I y:O VPWR:B VGND:B
*.ITSY_CMOS_DRIVEN ci
Xu_inh a ci y VPWR VGND itsy_sdpl_inhibit_tg
.ends

* slice_rail ties the source input straight to a rail.
.subckt slice_rail a y VPWR VGND
Xu_inh a VPWR y VPWR VGND itsy_sdpl_inhibit_tg
.ends

* slice_device has a transistor in the top: not a cell-level netlist.
.subckt slice_device a y VPWR VGND
Mp1 y a VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends

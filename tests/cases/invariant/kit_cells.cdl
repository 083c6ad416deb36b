* CDL version of kit_cells.v; kit pin order comes from the kit's sky130_fd_sc_hd.cdl.
.subckt slice_kit a b y z VPWR VGND
Xu_inv b VGND VGND VPWR VPWR nb sky130_fd_sc_hd__inv_1
Xu_tie VGND VGND VPWR VPWR hi lo sky130_fd_sc_hd__conb_1
Xu_inh a nb y VPWR VGND itsy_sdpl_inhibit_tg
Xu_and a hi z VPWR VGND itsy_sdpl_and2
.ends

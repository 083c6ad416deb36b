* Clean SDPL fragment (flat CDL version of clean.v's slice_clean).
* itsy_inv_1 and itsy_nand2_1 take their pin order from cells.cdl.
.subckt slice_clean a b y z VPWR VGND
*.PININFO a:I b:I y:O z:O VPWR:B VGND:B
Xu_ia a na VGND VPWR itsy_inv_1
Xu_ib b nb VGND VPWR itsy_inv_1
Xu_nand na nb nn VGND
+ VPWR itsy_nand2_1
Xu_inh a nb s1 VPWR VGND itsy_sdpl_inhibit_tg
Xu_and s1 nn y VPWR VGND itsy_sdpl_and2
Xu_pair_i0 s1 m VGND VPWR itsy_inv_1
Xu_pair_i1 m bb VGND VPWR itsy_inv_1
Xu_and2 a bb z VPWR VGND / itsy_sdpl_and2
.ends

* A second subckt with a fault: it must not matter when slice_clean is the top.
.subckt neighbour_bad a b y VPWR VGND
Xg0 a b s VPWR VGND itsy_sdpl_inhibit_tg
.ends

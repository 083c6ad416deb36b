* Pin order of the made-up CMOS test cells (bodies omitted: the checker reads only .subckt lines).
.subckt itsy_inv_1 A Y VGND VPWR
.ends
.subckt itsy_nand2_1 A B Y VGND VPWR
.ends

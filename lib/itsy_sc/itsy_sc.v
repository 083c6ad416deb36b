// itsy_sc__fill_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__FILL_1_V
`define ITSY_ITSY_SC__FILL_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__fill_1 (VGND, VNB, VPB, VPWR);
`else
module itsy_sc__fill_1 ();
`endif
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__FILL_1_V

// itsy_sc__fill_2: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__FILL_2_V
`define ITSY_ITSY_SC__FILL_2_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__fill_2 (VGND, VNB, VPB, VPWR);
`else
module itsy_sc__fill_2 ();
`endif
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__FILL_2_V

// itsy_sc__inv_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__INV_1_V
`define ITSY_ITSY_SC__INV_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__inv_1 (A, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__inv_1 (A, Y);
`endif
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A) : 1'bx;
`else
    assign Y = !A;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__INV_1_V

// itsy_sc__inv_2: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__INV_2_V
`define ITSY_ITSY_SC__INV_2_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__inv_2 (A, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__inv_2 (A, Y);
`endif
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A) : 1'bx;
`else
    assign Y = !A;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__INV_2_V

// itsy_sc__nand2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__NAND2_1_V
`define ITSY_ITSY_SC__NAND2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__nand2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__nand2_1 (A, B, Y);
`endif
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!(A & B)) : 1'bx;
`else
    assign Y = !(A & B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__NAND2_1_V

// itsy_sc__nor2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__NOR2_1_V
`define ITSY_ITSY_SC__NOR2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__nor2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__nor2_1 (A, B, Y);
`endif
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!(A | B)) : 1'bx;
`else
    assign Y = !(A | B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__NOR2_1_V

// itsy_sc__tap_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__TAP_1_V
`define ITSY_ITSY_SC__TAP_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__tap_1 (VGND, VPWR);
`else
module itsy_sc__tap_1 ();
`endif
`ifdef USE_POWER_PINS
    input  VGND;
    input  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__TAP_1_V

// itsy_sc__xor2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__XOR2_1_V
`define ITSY_ITSY_SC__XOR2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__xor2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__xor2_1 (A, B, Y);
`endif
    input  A;
    input  B;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (A ^ B) : 1'bx;
`else
    assign Y = A ^ B;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__XOR2_1_V

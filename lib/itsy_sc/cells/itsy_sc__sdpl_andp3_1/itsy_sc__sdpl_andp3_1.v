// itsy_sc__sdpl_andp3_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_ANDP3_1_V
`define ITSY_ITSY_SC__SDPL_ANDP3_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_andp3_1 (A, B, C, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_andp3_1 (A, B, C, Y);
`endif
    input  A;
    input  B;
    input  C;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (C & !(A & B)) : 1'bx;
`else
    assign Y = C & !(A & B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_ANDP3_1_V

// itsy_sc__sdpl_dual_pull_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_DUAL_PULL_1_V
`define ITSY_ITSY_SC__SDPL_DUAL_PULL_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_dual_pull_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_dual_pull_1 (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A | B) : 1'bx;
`else
    assign Y = !A | B;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_DUAL_PULL_1_V

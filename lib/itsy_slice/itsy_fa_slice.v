// itsy_fa_slice: functional model written by itsy-slice from the slice description
// SLEEP = 1: every output is held at 0 (nfet clamps; header off)
`ifndef ITSY_ITSY_FA_SLICE_V
`define ITSY_ITSY_FA_SLICE_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_fa_slice (a, b, ci, SLEEP, VGND, VPWR, VVPWR, s, co);
`else
module itsy_fa_slice (a, b, ci, SLEEP, s, co);
`endif
    input  a;
    input  b;
    input  ci;
    input  SLEEP;
    output s;
    output co;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VPWR;
    inout  VVPWR;
`endif

`ifdef USE_POWER_PINS
    assign s = (VPWR === 1'b1 && VGND === 1'b0) ? ((SLEEP === 1'b1) ? 1'b0 : (a ^ b ^ ci)) : 1'bx;
`else
    assign s = (SLEEP === 1'b1) ? 1'b0 : (a ^ b ^ ci);
`endif
`ifdef USE_POWER_PINS
    assign co = (VPWR === 1'b1 && VGND === 1'b0) ? ((SLEEP === 1'b1) ? 1'b0 : ((a & b) | (ci & (a ^ b)))) : 1'bx;
`else
    assign co = (SLEEP === 1'b1) ? 1'b0 : ((a & b) | (ci & (a ^ b)));
`endif

    specify
        (a => s) = (0:0:0, 0:0:0);
        (b => s) = (0:0:0, 0:0:0);
        (ci => s) = (0:0:0, 0:0:0);
        (SLEEP => s) = (0:0:0, 0:0:0);
        (a => co) = (0:0:0, 0:0:0);
        (b => co) = (0:0:0, 0:0:0);
        (ci => co) = (0:0:0, 0:0:0);
        (SLEEP => co) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_FA_SLICE_V

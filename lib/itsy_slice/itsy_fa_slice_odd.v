// itsy_fa_slice_odd: functional model written by itsy-slice from the slice description
// SLEEP = 1: every output is held at 0 (nfet clamps; header off)
`ifndef ITSY_ITSY_FA_SLICE_ODD_V
`define ITSY_ITSY_FA_SLICE_ODD_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_fa_slice_odd (a, b, ci, SLEEP, VGND, VPWR, VVPWR, s, co);
`else
module itsy_fa_slice_odd (a, b, ci, SLEEP, s, co);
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
        // specify: measured delays, corner tt 1.80 V 25 C, from lib/itsy_slice/liberty/json/itsy_fa_slice_odd__tt.json
        //   (ngspice on the Magic rc extraction of the slice, SLEEP low) at its table point
        //   input slew 0.15 ns (20%-80% of an ideal ramp), load 0.008 pF (a capacitor);
        //   delay 50 % in to 50 % out, worst over the sensitising vectors; (rise, fall) = edge of the output.
        //   SLEEP -> outputs: no delay measured in the record (the sign-off bounds the clamp and
        //   wake settle times instead): 0 here, not a delay.
        (a => s) = (0.792, 0.758);
        (b => s) = (0.768, 0.733);
        (ci => s) = (0.378, 0.342);
        (SLEEP => s) = (0:0:0, 0:0:0);
        (a => co) = (0.663, 0.836);
        (b => co) = (0.672, 0.837);
        (ci => co) = (0.299, 0.348);
        (SLEEP => co) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_FA_SLICE_ODD_V

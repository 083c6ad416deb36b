// itsy_sc__sleepclamp_0p42: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SLEEPCLAMP_0P42_V
`define ITSY_ITSY_SC__SLEEPCLAMP_0P42_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sleepclamp_0p42 (SLEEP, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sleepclamp_0p42 (SLEEP, Y);
`endif
    input  SLEEP;
    output Y;
    // drives 0 while SLEEP = 1, nothing otherwise
    assign Y = (SLEEP === 1'b1) ? 1'b0 : 1'bz;

    specify
        (SLEEP => Y) = (0:0:0, 0:0:0);
    endspecify
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SLEEPCLAMP_0P42_V

// itsy_sc__sleephdr_5: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SLEEPHDR_5_V
`define ITSY_ITSY_SC__SLEEPHDR_5_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sleephdr_5 (SLEEP, KAPWR, VGND, VNB, VPB, VPWR);
`else
module itsy_sc__sleephdr_5 (SLEEP);
`endif
    input  SLEEP;
`ifdef USE_POWER_PINS
    inout  KAPWR;
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
    // the switched rail follows KAPWR while SLEEP = 0, floats while SLEEP = 1
    assign VPWR = (SLEEP === 1'b0) ? KAPWR : 1'bz;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SLEEPHDR_5_V

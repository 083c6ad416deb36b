// itsy_sc__tapsleep_4: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__TAPSLEEP_4_V
`define ITSY_ITSY_SC__TAPSLEEP_4_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__tapsleep_4 (SLEEP, KAPWR, VGND, VPWR);
`else
module itsy_sc__tapsleep_4 (SLEEP);
`endif
    input  SLEEP;
    // no logic: taps and straps (SLEEP passes through on met3)
`ifdef USE_POWER_PINS
    inout  KAPWR;
    inout  VGND;
    inout  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__TAPSLEEP_4_V

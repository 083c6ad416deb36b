// itsy_sc__welltap_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__WELLTAP_1_V
`define ITSY_ITSY_SC__WELLTAP_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__welltap_1 (KAPWR, VGND, VPWR);
`else
module itsy_sc__welltap_1 ();
`endif
    // no logic: well taps only
`ifdef USE_POWER_PINS
    inout  KAPWR;
    inout  VGND;
    inout  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__WELLTAP_1_V

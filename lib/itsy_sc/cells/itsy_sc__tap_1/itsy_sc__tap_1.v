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

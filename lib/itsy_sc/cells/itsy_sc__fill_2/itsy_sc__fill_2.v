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

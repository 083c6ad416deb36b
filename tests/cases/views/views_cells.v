// views_inhibit: functional model written by itsy-slice from the cell description
`ifndef ITSY_VIEWS_INHIBIT_V
`define ITSY_VIEWS_INHIBIT_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module views_inhibit (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module views_inhibit (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A & B) : 1'bx;
`else
    assign Y = !A & B;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_VIEWS_INHIBIT_V

// views_inv: functional model written by itsy-slice from the cell description
`ifndef ITSY_VIEWS_INV_V
`define ITSY_VIEWS_INV_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module views_inv (A, VGND, VNB, VPB, VPWR, Y);
`else
module views_inv (A, Y);
`endif
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A) : 1'bx;
`else
    assign Y = !A;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_VIEWS_INV_V

// views_prec: functional model written by itsy-slice from the cell description
`ifndef ITSY_VIEWS_PREC_V
`define ITSY_VIEWS_PREC_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module views_prec (A, B, C, VGND, VNB, VPB, VPWR, X, Y, Z);
`else
module views_prec (A, B, C, X, Y, Z);
`endif
    input  A;
    input  B;
    input  C;
    output X;
    output Y;
    output Z;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign X = (VPWR === 1'b1 && VGND === 1'b0) ? (A | B & C) : 1'bx;
`else
    assign X = A | B & C;
`endif
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (A ^ B & ~C | 1'b0) : 1'bx;
`else
    assign Y = A ^ B & ~C | 1'b0;
`endif
`ifdef USE_POWER_PINS
    assign Z = (VPWR === 1'b1 && VGND === 1'b0) ? (!(A | B) ^ C & 1'b1) : 1'bx;
`else
    assign Z = !(A | B) ^ C & 1'b1;
`endif

    specify
        (A => X) = (0:0:0, 0:0:0);
        (B => X) = (0:0:0, 0:0:0);
        (C => X) = (0:0:0, 0:0:0);
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
        (A => Z) = (0:0:0, 0:0:0);
        (B => Z) = (0:0:0, 0:0:0);
        (C => Z) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_VIEWS_PREC_V

// views_redundant: functional model written by itsy-slice from the cell description
`ifndef ITSY_VIEWS_REDUNDANT_V
`define ITSY_VIEWS_REDUNDANT_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module views_redundant (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module views_redundant (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (A | (A & B)) : 1'bx;
`else
    assign Y = A | (A & B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_VIEWS_REDUNDANT_V

// views_sleepy: functional model written by itsy-slice from the cell description
`ifndef ITSY_VIEWS_SLEEPY_V
`define ITSY_VIEWS_SLEEPY_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module views_sleepy (A, B, SLEEP, VGND, VNB, VPB, VPWR, Y);
`else
module views_sleepy (A, B, SLEEP, Y);
`endif
    input  A;
    input  B;
    input  SLEEP;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (~SLEEP & (A ^ B)) : 1'bx;
`else
    assign Y = ~SLEEP & (A ^ B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (SLEEP => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_VIEWS_SLEEPY_V

// views_tap: functional model written by itsy-slice from the cell description
`ifndef ITSY_VIEWS_TAP_V
`define ITSY_VIEWS_TAP_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module views_tap (VGND, VNB, VPB, VPWR);
`else
module views_tap ();
`endif
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_VIEWS_TAP_V

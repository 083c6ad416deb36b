// itsy_sc__fill_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__FILL_1_V
`define ITSY_ITSY_SC__FILL_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__fill_1 (VGND, VNB, VPB, VPWR);
`else
module itsy_sc__fill_1 ();
`endif
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__FILL_1_V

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

// itsy_sc__inv_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__INV_1_V
`define ITSY_ITSY_SC__INV_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__inv_1 (A, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__inv_1 (A, Y);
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

`endif // ITSY_ITSY_SC__INV_1_V

// itsy_sc__inv_2: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__INV_2_V
`define ITSY_ITSY_SC__INV_2_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__inv_2 (A, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__inv_2 (A, Y);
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

`endif // ITSY_ITSY_SC__INV_2_V

// itsy_sc__nand2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__NAND2_1_V
`define ITSY_ITSY_SC__NAND2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__nand2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__nand2_1 (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!(A & B)) : 1'bx;
`else
    assign Y = !(A & B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__NAND2_1_V

// itsy_sc__nor2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__NOR2_1_V
`define ITSY_ITSY_SC__NOR2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__nor2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__nor2_1 (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!(A | B)) : 1'bx;
`else
    assign Y = !(A | B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__NOR2_1_V

// itsy_sc__sdpl_and2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_AND2_1_V
`define ITSY_ITSY_SC__SDPL_AND2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_and2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_and2_1 (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (A & B) : 1'bx;
`else
    assign Y = A & B;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_AND2_1_V

// itsy_sc__sdpl_andn3_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_ANDN3_1_V
`define ITSY_ITSY_SC__SDPL_ANDN3_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_andn3_1 (A, B, C, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_andn3_1 (A, B, C, Y);
`endif
    input  A;
    input  B;
    input  C;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A & !B & C) : 1'bx;
`else
    assign Y = !A & !B & C;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_ANDN3_1_V

// itsy_sc__sdpl_andp3_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_ANDP3_1_V
`define ITSY_ITSY_SC__SDPL_ANDP3_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_andp3_1 (A, B, C, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_andp3_1 (A, B, C, Y);
`endif
    input  A;
    input  B;
    input  C;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (C & !(A & B)) : 1'bx;
`else
    assign Y = C & !(A & B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_ANDP3_1_V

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

// itsy_sc__sdpl_dual_tg_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_DUAL_TG_1_V
`define ITSY_ITSY_SC__SDPL_DUAL_TG_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_dual_tg_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_dual_tg_1 (A, B, Y);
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

`endif // ITSY_ITSY_SC__SDPL_DUAL_TG_1_V

// itsy_sc__sdpl_inhibit_pull_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_INHIBIT_PULL_1_V
`define ITSY_ITSY_SC__SDPL_INHIBIT_PULL_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_inhibit_pull_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_inhibit_pull_1 (A, B, Y);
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

`endif // ITSY_ITSY_SC__SDPL_INHIBIT_PULL_1_V

// itsy_sc__sdpl_inhibit_tg_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_INHIBIT_TG_1_V
`define ITSY_ITSY_SC__SDPL_INHIBIT_TG_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_inhibit_tg_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_inhibit_tg_1 (A, B, Y);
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

`endif // ITSY_ITSY_SC__SDPL_INHIBIT_TG_1_V

// itsy_sc__sdpl_or2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_OR2_1_V
`define ITSY_ITSY_SC__SDPL_OR2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_or2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_or2_1 (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (A | B) : 1'bx;
`else
    assign Y = A | B;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_OR2_1_V

// itsy_sc__sdpl_orn3_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_ORN3_1_V
`define ITSY_ITSY_SC__SDPL_ORN3_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_orn3_1 (A, B, C, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_orn3_1 (A, B, C, Y);
`endif
    input  A;
    input  B;
    input  C;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (!A | !B | C) : 1'bx;
`else
    assign Y = !A | !B | C;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_ORN3_1_V

// itsy_sc__sdpl_orp3_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__SDPL_ORP3_1_V
`define ITSY_ITSY_SC__SDPL_ORP3_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__sdpl_orp3_1 (A, B, C, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__sdpl_orp3_1 (A, B, C, Y);
`endif
    input  A;
    input  B;
    input  C;
    output Y;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`endif

`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (C | (!A & !B)) : 1'bx;
`else
    assign Y = C | (!A & !B);
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
        (C => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__SDPL_ORP3_1_V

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

// itsy_sc__xor2_1: functional model written by itsy-slice from the cell description
`ifndef ITSY_ITSY_SC__XOR2_1_V
`define ITSY_ITSY_SC__XOR2_1_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_sc__xor2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
`else
module itsy_sc__xor2_1 (A, B, Y);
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
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? (A ^ B) : 1'bx;
`else
    assign Y = A ^ B;
`endif

    specify
        (A => Y) = (0:0:0, 0:0:0);
        (B => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_SC__XOR2_1_V

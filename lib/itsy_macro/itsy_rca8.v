// itsy_rca8: 8-bit ripple-carry macro, functional model written by itsy-slice
// from the slice description itsy_fa_slice chained 8 times (carry bit k -> bit k+1)
// SLEEP = 1: every output is held at 0 (the slices' nfet clamps)
`ifndef ITSY_ITSY_RCA8_V
`define ITSY_ITSY_RCA8_V

`timescale 1ns / 1ps

`celldefine
`ifdef USE_POWER_PINS
module itsy_rca8 (a, b, ci, SLEEP, VGND, VPWR, s, co);
`else
module itsy_rca8 (a, b, ci, SLEEP, s, co);
`endif
    input  [7:0] a;
    input  [7:0] b;
    input  ci;
    input  SLEEP;
    output [7:0] s;
    output co;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VPWR;
`endif

`ifdef USE_POWER_PINS
    wire on = (VPWR === 1'b1 && VGND === 1'b0);
`else
    wire on = 1'b1;
`endif
    wire [8:0] carry;
    assign carry[0] = ci;
    assign s[0] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[0] ^ b[0] ^ carry[0])) : 1'bx;
    assign carry[1] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[0] & b[0]) | (carry[0] & (a[0] ^ b[0])))) : 1'bx;
    assign s[1] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[1] ^ b[1] ^ carry[1])) : 1'bx;
    assign carry[2] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[1] & b[1]) | (carry[1] & (a[1] ^ b[1])))) : 1'bx;
    assign s[2] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[2] ^ b[2] ^ carry[2])) : 1'bx;
    assign carry[3] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[2] & b[2]) | (carry[2] & (a[2] ^ b[2])))) : 1'bx;
    assign s[3] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[3] ^ b[3] ^ carry[3])) : 1'bx;
    assign carry[4] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[3] & b[3]) | (carry[3] & (a[3] ^ b[3])))) : 1'bx;
    assign s[4] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[4] ^ b[4] ^ carry[4])) : 1'bx;
    assign carry[5] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[4] & b[4]) | (carry[4] & (a[4] ^ b[4])))) : 1'bx;
    assign s[5] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[5] ^ b[5] ^ carry[5])) : 1'bx;
    assign carry[6] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[5] & b[5]) | (carry[5] & (a[5] ^ b[5])))) : 1'bx;
    assign s[6] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[6] ^ b[6] ^ carry[6])) : 1'bx;
    assign carry[7] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[6] & b[6]) | (carry[6] & (a[6] ^ b[6])))) : 1'bx;
    assign s[7] = on ? ((SLEEP === 1'b1) ? 1'b0 : (a[7] ^ b[7] ^ carry[7])) : 1'bx;
    assign carry[8] = on ? ((SLEEP === 1'b1) ? 1'b0 : ((a[7] & b[7]) | (carry[7] & (a[7] ^ b[7])))) : 1'bx;
    assign co = carry[8];

    specify
        // delays (rise, fall) of the output, ns: corner tt 1.80 V 25 C;
        // load one sky130_fd_sc_hd__inv_1 input per output (0.00239 pF, kit Liberty tt, sky130_fd_sc_hd__inv_1 pin A, larger of rise / fall capacitance);
        // driver one sky130_fd_sc_hd__inv_1 per input, from 20 ps ideal edges: input slew (10-90 %) at ci 0.2307 / 0.0924 ns, at a[0] 0.1459 / 0.0782 ns (rise / fall);
        // 50 % of the input pin to 50 % of the output pin, worst over the segments; rise / fall = edge of the output.
        // measured: the paths in lib/itsy_macro/itsy_rca8.delays.json (the macro bench on the Magic R+C extraction of itsy_rca8);
        // derived (marked): composed from the slice's measured tt NLDM record (lib/itsy_slice/liberty/json/itsy_fa_slice__tt.json) along the carry chain,
        //   slew passed stage to stage, next slice's ci capacitance inside the chain, the load above at the pins,
        //   a[k] and b[k] at a[0]'s measured slew; the channels' wires are not in it;
        //   check on a measured path: ci->co derived 2.885 / 2.802 ns, measured 2.664 / 2.604 ns;
        //   check on a measured path: a[0]->co derived 3.158 / 3.266 ns, measured 2.967 / 2.635 ns;
        // SLEEP -> outputs: no delay measured (macro or slice): 0, not a delay.
        (a[0] *> s[0]) = (0.808, 0.513);
        (b[0] *> s[0]) = (0.830, 0.700);  // derived
        (ci *> s[0]) = (0.261, 0.143);
        (SLEEP *> s[0]) = (0:0:0, 0:0:0);
        (a[0] *> s[1]) = (0.637, 0.774);
        (a[1] *> s[1]) = (0.845, 0.714);  // derived
        (b[0] *> s[1]) = (1.242, 1.153);  // derived
        (b[1] *> s[1]) = (0.830, 0.700);  // derived
        (ci *> s[1]) = (0.600, 0.476);
        (SLEEP *> s[1]) = (0:0:0, 0:0:0);
        (a[0] *> s[2]) = (0.954, 1.128);
        (a[1] *> s[2]) = (1.111, 1.021);  // derived
        (a[2] *> s[2]) = (0.845, 0.714);  // derived
        (b[0] *> s[2]) = (1.605, 1.515);  // derived
        (b[1] *> s[2]) = (1.242, 1.153);  // derived
        (b[2] *> s[2]) = (0.830, 0.700);  // derived
        (ci *> s[2]) = (0.918, 0.824);
        (SLEEP *> s[2]) = (0:0:0, 0:0:0);
        (a[0] *> s[3]) = (1.306, 1.470);
        (a[1] *> s[3]) = (1.473, 1.384);  // derived
        (a[2] *> s[3]) = (1.111, 1.021);  // derived
        (a[3] *> s[3]) = (0.845, 0.714);  // derived
        (b[0] *> s[3]) = (1.967, 1.877);  // derived
        (b[1] *> s[3]) = (1.605, 1.515);  // derived
        (b[2] *> s[3]) = (1.242, 1.153);  // derived
        (b[3] *> s[3]) = (0.830, 0.700);  // derived
        (ci *> s[3]) = (1.271, 1.166);
        (SLEEP *> s[3]) = (0:0:0, 0:0:0);
        (a[0] *> s[4]) = (1.623, 1.818);
        (a[1] *> s[4]) = (1.836, 1.746);  // derived
        (a[2] *> s[4]) = (1.473, 1.384);  // derived
        (a[3] *> s[4]) = (1.111, 1.021);  // derived
        (a[4] *> s[4]) = (0.845, 0.714);  // derived
        (b[0] *> s[4]) = (2.342, 2.250);  // derived
        (b[1] *> s[4]) = (1.967, 1.877);  // derived
        (b[2] *> s[4]) = (1.605, 1.515);  // derived
        (b[3] *> s[4]) = (1.242, 1.153);  // derived
        (b[4] *> s[4]) = (0.830, 0.700);  // derived
        (ci *> s[4]) = (1.589, 1.515);
        (SLEEP *> s[4]) = (0:0:0, 0:0:0);
        (a[0] *> s[5]) = (1.975, 2.160);
        (a[1] *> s[5]) = (2.198, 2.108);  // derived
        (a[2] *> s[5]) = (1.836, 1.746);  // derived
        (a[3] *> s[5]) = (1.473, 1.384);  // derived
        (a[4] *> s[5]) = (1.111, 1.021);  // derived
        (a[5] *> s[5]) = (0.845, 0.714);  // derived
        (b[0] *> s[5]) = (2.717, 2.626);  // derived
        (b[1] *> s[5]) = (2.342, 2.250);  // derived
        (b[2] *> s[5]) = (1.967, 1.877);  // derived
        (b[3] *> s[5]) = (1.605, 1.515);  // derived
        (b[4] *> s[5]) = (1.242, 1.153);  // derived
        (b[5] *> s[5]) = (0.830, 0.700);  // derived
        (ci *> s[5]) = (1.942, 1.857);
        (SLEEP *> s[5]) = (0:0:0, 0:0:0);
        (a[0] *> s[6]) = (2.293, 2.507);
        (a[1] *> s[6]) = (2.560, 2.471);  // derived
        (a[2] *> s[6]) = (2.198, 2.108);  // derived
        (a[3] *> s[6]) = (1.836, 1.746);  // derived
        (a[4] *> s[6]) = (1.473, 1.384);  // derived
        (a[5] *> s[6]) = (1.111, 1.021);  // derived
        (a[6] *> s[6]) = (0.845, 0.714);  // derived
        (b[0] *> s[6]) = (3.092, 3.001);  // derived
        (b[1] *> s[6]) = (2.717, 2.626);  // derived
        (b[2] *> s[6]) = (2.342, 2.250);  // derived
        (b[3] *> s[6]) = (1.967, 1.877);  // derived
        (b[4] *> s[6]) = (1.605, 1.515);  // derived
        (b[5] *> s[6]) = (1.242, 1.153);  // derived
        (b[6] *> s[6]) = (0.830, 0.700);  // derived
        (ci *> s[6]) = (2.260, 2.205);
        (SLEEP *> s[6]) = (0:0:0, 0:0:0);
        (a[0] *> s[7]) = (2.642, 2.848);
        (a[1] *> s[7]) = (2.922, 2.833);  // derived
        (a[2] *> s[7]) = (2.560, 2.471);  // derived
        (a[3] *> s[7]) = (2.198, 2.108);  // derived
        (a[4] *> s[7]) = (1.836, 1.746);  // derived
        (a[5] *> s[7]) = (1.473, 1.384);  // derived
        (a[6] *> s[7]) = (1.111, 1.021);  // derived
        (a[7] *> s[7]) = (0.845, 0.714);  // derived
        (b[0] *> s[7]) = (3.468, 3.376);  // derived
        (b[1] *> s[7]) = (3.092, 3.001);  // derived
        (b[2] *> s[7]) = (2.717, 2.626);  // derived
        (b[3] *> s[7]) = (2.342, 2.250);  // derived
        (b[4] *> s[7]) = (1.967, 1.877);  // derived
        (b[5] *> s[7]) = (1.605, 1.515);  // derived
        (b[6] *> s[7]) = (1.242, 1.153);  // derived
        (b[7] *> s[7]) = (0.830, 0.700);  // derived
        (ci *> s[7]) = (2.611, 2.546);
        (SLEEP *> s[7]) = (0:0:0, 0:0:0);
        (a[0] *> co) = (2.967, 2.635);
        (a[1] *> co) = (2.783, 2.903);  // derived
        (a[2] *> co) = (2.408, 2.541);  // derived
        (a[3] *> co) = (2.032, 2.179);  // derived
        (a[4] *> co) = (1.657, 1.817);  // derived
        (a[5] *> co) = (1.282, 1.454);  // derived
        (a[6] *> co) = (0.907, 1.092);  // derived
        (a[7] *> co) = (0.514, 0.731);  // derived
        (b[0] *> co) = (3.390, 3.397);  // derived
        (b[1] *> co) = (3.015, 3.035);  // derived
        (b[2] *> co) = (2.640, 2.673);  // derived
        (b[3] *> co) = (2.264, 2.310);  // derived
        (b[4] *> co) = (1.889, 1.948);  // derived
        (b[5] *> co) = (1.514, 1.586);  // derived
        (b[6] *> co) = (1.139, 1.223);  // derived
        (b[7] *> co) = (0.753, 0.860);  // derived
        (ci *> co) = (2.664, 2.604);
        (SLEEP *> co) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_RCA8_V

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
        // driver one sky130_fd_sc_hd__inv_1 per input, from 20 ps ideal edges: input slew (10-90 %) at ci 0.2029 / 0.0789 ns, at a[0] 0.1224 / 0.0785 ns (rise / fall);
        // 50 % of the input pin to 50 % of the output pin, worst over the segments; rise / fall = edge of the output.
        // measured: the paths in lib/itsy_macro/itsy_rca8.delays.json (the macro bench on the Magic R+C extraction of itsy_rca8);
        // derived (marked): composed from the slice's measured tt NLDM record (lib/itsy_slice/liberty/json/itsy_fa_slice__tt.json) along the carry chain,
        //   slew passed stage to stage, next slice's ci capacitance inside the chain, the load above at the pins,
        //   a[k] and b[k] at a[0]'s measured slew; the channels' wires are not in it;
        //   check on a measured path: ci->co derived 2.390 / 2.582 ns, measured 2.494 / 2.635 ns;
        //   check on a measured path: a[0]->s[7] derived 3.078 / 3.057 ns, measured 2.638 / 2.838 ns;
        // SLEEP -> outputs: no delay measured (macro or slice): 0, not a delay.
        (a[0] *> s[0]) = (0.621, 0.545);
        (b[0] *> s[0]) = (0.690, 0.667);  // derived
        (ci *> s[0]) = (0.267, 0.252);
        (SLEEP *> s[0]) = (0:0:0, 0:0:0);
        (a[0] *> s[1]) = (0.601, 0.911);
        (a[1] *> s[1]) = (0.705, 0.693);  // derived
        (b[0] *> s[1]) = (1.104, 1.084);  // derived
        (b[1] *> s[1]) = (0.690, 0.667);  // derived
        (ci *> s[1]) = (0.619, 0.574);
        (SLEEP *> s[1]) = (0:0:0, 0:0:0);
        (a[0] *> s[2]) = (0.939, 1.231);
        (a[1] *> s[2]) = (1.087, 1.066);  // derived
        (a[2] *> s[2]) = (0.705, 0.693);  // derived
        (b[0] *> s[2]) = (1.436, 1.415);  // derived
        (b[1] *> s[2]) = (1.104, 1.084);  // derived
        (b[2] *> s[2]) = (0.690, 0.667);  // derived
        (ci *> s[2]) = (0.954, 0.894);
        (SLEEP *> s[2]) = (0:0:0, 0:0:0);
        (a[0] *> s[3]) = (1.282, 1.553);
        (a[1] *> s[3]) = (1.418, 1.398);  // derived
        (a[2] *> s[3]) = (1.087, 1.066);  // derived
        (a[3] *> s[3]) = (0.705, 0.693);  // derived
        (b[0] *> s[3]) = (1.768, 1.747);  // derived
        (b[1] *> s[3]) = (1.436, 1.415);  // derived
        (b[2] *> s[3]) = (1.104, 1.084);  // derived
        (b[3] *> s[3]) = (0.690, 0.667);  // derived
        (ci *> s[3]) = (1.297, 1.216);
        (SLEEP *> s[3]) = (0:0:0, 0:0:0);
        (a[0] *> s[4]) = (1.617, 1.873);
        (a[1] *> s[4]) = (1.750, 1.730);  // derived
        (a[2] *> s[4]) = (1.418, 1.398);  // derived
        (a[3] *> s[4]) = (1.087, 1.066);  // derived
        (a[4] *> s[4]) = (0.705, 0.693);  // derived
        (b[0] *> s[4]) = (2.100, 2.079);  // derived
        (b[1] *> s[4]) = (1.768, 1.747);  // derived
        (b[2] *> s[4]) = (1.436, 1.415);  // derived
        (b[3] *> s[4]) = (1.104, 1.084);  // derived
        (b[4] *> s[4]) = (0.690, 0.667);  // derived
        (ci *> s[4]) = (1.632, 1.537);
        (SLEEP *> s[4]) = (0:0:0, 0:0:0);
        (a[0] *> s[5]) = (1.960, 2.196);
        (a[1] *> s[5]) = (2.082, 2.062);  // derived
        (a[2] *> s[5]) = (1.750, 1.730);  // derived
        (a[3] *> s[5]) = (1.418, 1.398);  // derived
        (a[4] *> s[5]) = (1.087, 1.066);  // derived
        (a[5] *> s[5]) = (0.705, 0.693);  // derived
        (b[0] *> s[5]) = (2.432, 2.411);  // derived
        (b[1] *> s[5]) = (2.100, 2.079);  // derived
        (b[2] *> s[5]) = (1.768, 1.747);  // derived
        (b[3] *> s[5]) = (1.436, 1.415);  // derived
        (b[4] *> s[5]) = (1.104, 1.084);  // derived
        (b[5] *> s[5]) = (0.690, 0.667);  // derived
        (ci *> s[5]) = (1.976, 1.860);
        (SLEEP *> s[5]) = (0:0:0, 0:0:0);
        (a[0] *> s[6]) = (2.295, 2.516);
        (a[1] *> s[6]) = (2.414, 2.394);  // derived
        (a[2] *> s[6]) = (2.082, 2.062);  // derived
        (a[3] *> s[6]) = (1.750, 1.730);  // derived
        (a[4] *> s[6]) = (1.418, 1.398);  // derived
        (a[5] *> s[6]) = (1.087, 1.066);  // derived
        (a[6] *> s[6]) = (0.705, 0.693);  // derived
        (b[0] *> s[6]) = (2.763, 2.743);  // derived
        (b[1] *> s[6]) = (2.432, 2.411);  // derived
        (b[2] *> s[6]) = (2.100, 2.079);  // derived
        (b[3] *> s[6]) = (1.768, 1.747);  // derived
        (b[4] *> s[6]) = (1.436, 1.415);  // derived
        (b[5] *> s[6]) = (1.104, 1.084);  // derived
        (b[6] *> s[6]) = (0.690, 0.667);  // derived
        (ci *> s[6]) = (2.311, 2.180);
        (SLEEP *> s[6]) = (0:0:0, 0:0:0);
        (a[0] *> s[7]) = (2.638, 2.838);
        (a[1] *> s[7]) = (2.746, 2.726);  // derived
        (a[2] *> s[7]) = (2.414, 2.394);  // derived
        (a[3] *> s[7]) = (2.082, 2.062);  // derived
        (a[4] *> s[7]) = (1.750, 1.730);  // derived
        (a[5] *> s[7]) = (1.418, 1.398);  // derived
        (a[6] *> s[7]) = (1.087, 1.066);  // derived
        (a[7] *> s[7]) = (0.705, 0.693);  // derived
        (b[0] *> s[7]) = (3.095, 3.075);  // derived
        (b[1] *> s[7]) = (2.763, 2.743);  // derived
        (b[2] *> s[7]) = (2.432, 2.411);  // derived
        (b[3] *> s[7]) = (2.100, 2.079);  // derived
        (b[4] *> s[7]) = (1.768, 1.747);  // derived
        (b[5] *> s[7]) = (1.436, 1.415);  // derived
        (b[6] *> s[7]) = (1.104, 1.084);  // derived
        (b[7] *> s[7]) = (0.690, 0.667);  // derived
        (ci *> s[7]) = (2.654, 2.502);
        (SLEEP *> s[7]) = (0:0:0, 0:0:0);
        (a[0] *> co) = (2.830, 2.619);
        (a[1] *> co) = (2.430, 2.719);  // derived
        (a[2] *> co) = (2.122, 2.387);  // derived
        (a[3] *> co) = (1.815, 2.055);  // derived
        (a[4] *> co) = (1.507, 1.723);  // derived
        (a[5] *> co) = (1.200, 1.392);  // derived
        (a[6] *> co) = (0.892, 1.060);  // derived
        (a[7] *> co) = (0.582, 0.726);  // derived
        (b[0] *> co) = (2.741, 3.068);  // derived
        (b[1] *> co) = (2.433, 2.737);  // derived
        (b[2] *> co) = (2.125, 2.405);  // derived
        (b[3] *> co) = (1.818, 2.073);  // derived
        (b[4] *> co) = (1.510, 1.741);  // derived
        (b[5] *> co) = (1.202, 1.409);  // derived
        (b[6] *> co) = (0.895, 1.077);  // derived
        (b[7] *> co) = (0.587, 0.745);  // derived
        (ci *> co) = (2.494, 2.635);
        (SLEEP *> co) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_RCA8_V

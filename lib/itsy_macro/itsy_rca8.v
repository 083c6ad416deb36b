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
        // driver one sky130_fd_sc_hd__inv_1 per input, from 20 ps ideal edges: input slew (10-90 %) at ci 0.2048 / 0.0796 ns, at a[0] 0.1423 / 0.0889 ns (rise / fall);
        // 50 % of the input pin to 50 % of the output pin, worst over the segments; rise / fall = edge of the output.
        // measured: the paths in lib/itsy_macro/itsy_rca8.delays.json (the macro bench on the Magic R+C extraction of itsy_rca8);
        // derived (marked): composed from the slice's measured tt NLDM record (lib/itsy_slice/liberty/json/itsy_fa_slice__tt.json) along the carry chain,
        //   slew passed stage to stage, next slice's ci capacitance inside the chain, the load above at the pins,
        //   a[k] and b[k] at a[0]'s measured slew; the channels' wires are not in it;
        //   check on a measured path: ci->co derived 2.409 / 2.503 ns, measured 2.470 / 2.522 ns;
        //   check on a measured path: a[0]->s[7] derived 2.945 / 2.940 ns, measured 2.530 / 2.801 ns;
        // SLEEP -> outputs: no delay measured (macro or slice): 0, not a delay.
        (a[0] *> s[0]) = (0.609, 0.553);
        (b[0] *> s[0]) = (0.657, 0.631);  // derived
        (ci *> s[0]) = (0.262, 0.250);
        (SLEEP *> s[0]) = (0:0:0, 0:0:0);
        (a[0] *> s[1]) = (0.583, 0.893);
        (a[1] *> s[1]) = (0.665, 0.652);  // derived
        (b[0] *> s[1]) = (1.046, 1.042);  // derived
        (b[1] *> s[1]) = (0.657, 0.631);  // derived
        (ci *> s[1]) = (0.597, 0.562);
        (SLEEP *> s[1]) = (0:0:0, 0:0:0);
        (a[0] *> s[2]) = (0.905, 1.212);
        (a[1] *> s[2]) = (1.011, 1.007);  // derived
        (a[2] *> s[2]) = (0.665, 0.652);  // derived
        (b[0] *> s[2]) = (1.368, 1.364);  // derived
        (b[1] *> s[2]) = (1.046, 1.042);  // derived
        (b[2] *> s[2]) = (0.657, 0.631);  // derived
        (ci *> s[2]) = (0.916, 0.880);
        (SLEEP *> s[2]) = (0:0:0, 0:0:0);
        (a[0] *> s[3]) = (1.234, 1.530);
        (a[1] *> s[3]) = (1.333, 1.329);  // derived
        (a[2] *> s[3]) = (1.011, 1.007);  // derived
        (a[3] *> s[3]) = (0.665, 0.652);  // derived
        (b[0] *> s[3]) = (1.691, 1.686);  // derived
        (b[1] *> s[3]) = (1.368, 1.364);  // derived
        (b[2] *> s[3]) = (1.046, 1.042);  // derived
        (b[3] *> s[3]) = (0.657, 0.631);  // derived
        (ci *> s[3]) = (1.246, 1.200);
        (SLEEP *> s[3]) = (0:0:0, 0:0:0);
        (a[0] *> s[4]) = (1.554, 1.849);
        (a[1] *> s[4]) = (1.656, 1.651);  // derived
        (a[2] *> s[4]) = (1.333, 1.329);  // derived
        (a[3] *> s[4]) = (1.011, 1.007);  // derived
        (a[4] *> s[4]) = (0.665, 0.652);  // derived
        (b[0] *> s[4]) = (2.013, 2.008);  // derived
        (b[1] *> s[4]) = (1.691, 1.686);  // derived
        (b[2] *> s[4]) = (1.368, 1.364);  // derived
        (b[3] *> s[4]) = (1.046, 1.042);  // derived
        (b[4] *> s[4]) = (0.657, 0.631);  // derived
        (ci *> s[4]) = (1.565, 1.518);
        (SLEEP *> s[4]) = (0:0:0, 0:0:0);
        (a[0] *> s[5]) = (1.883, 2.167);
        (a[1] *> s[5]) = (1.978, 1.973);  // derived
        (a[2] *> s[5]) = (1.656, 1.651);  // derived
        (a[3] *> s[5]) = (1.333, 1.329);  // derived
        (a[4] *> s[5]) = (1.011, 1.007);  // derived
        (a[5] *> s[5]) = (0.665, 0.652);  // derived
        (b[0] *> s[5]) = (2.335, 2.330);  // derived
        (b[1] *> s[5]) = (2.013, 2.008);  // derived
        (b[2] *> s[5]) = (1.691, 1.686);  // derived
        (b[3] *> s[5]) = (1.368, 1.364);  // derived
        (b[4] *> s[5]) = (1.046, 1.042);  // derived
        (b[5] *> s[5]) = (0.657, 0.631);  // derived
        (ci *> s[5]) = (1.894, 1.837);
        (SLEEP *> s[5]) = (0:0:0, 0:0:0);
        (a[0] *> s[6]) = (2.203, 2.485);
        (a[1] *> s[6]) = (2.300, 2.295);  // derived
        (a[2] *> s[6]) = (1.978, 1.973);  // derived
        (a[3] *> s[6]) = (1.656, 1.651);  // derived
        (a[4] *> s[6]) = (1.333, 1.329);  // derived
        (a[5] *> s[6]) = (1.011, 1.007);  // derived
        (a[6] *> s[6]) = (0.665, 0.652);  // derived
        (b[0] *> s[6]) = (2.657, 2.653);  // derived
        (b[1] *> s[6]) = (2.335, 2.330);  // derived
        (b[2] *> s[6]) = (2.013, 2.008);  // derived
        (b[3] *> s[6]) = (1.691, 1.686);  // derived
        (b[4] *> s[6]) = (1.368, 1.364);  // derived
        (b[5] *> s[6]) = (1.046, 1.042);  // derived
        (b[6] *> s[6]) = (0.657, 0.631);  // derived
        (ci *> s[6]) = (2.214, 2.155);
        (SLEEP *> s[6]) = (0:0:0, 0:0:0);
        (a[0] *> s[7]) = (2.530, 2.801);
        (a[1] *> s[7]) = (2.622, 2.618);  // derived
        (a[2] *> s[7]) = (2.300, 2.295);  // derived
        (a[3] *> s[7]) = (1.978, 1.973);  // derived
        (a[4] *> s[7]) = (1.656, 1.651);  // derived
        (a[5] *> s[7]) = (1.333, 1.329);  // derived
        (a[6] *> s[7]) = (1.011, 1.007);  // derived
        (a[7] *> s[7]) = (0.665, 0.652);  // derived
        (b[0] *> s[7]) = (2.979, 2.975);  // derived
        (b[1] *> s[7]) = (2.657, 2.653);  // derived
        (b[2] *> s[7]) = (2.335, 2.330);  // derived
        (b[3] *> s[7]) = (2.013, 2.008);  // derived
        (b[4] *> s[7]) = (1.691, 1.686);  // derived
        (b[5] *> s[7]) = (1.368, 1.364);  // derived
        (b[6] *> s[7]) = (1.046, 1.042);  // derived
        (b[7] *> s[7]) = (0.657, 0.631);  // derived
        (ci *> s[7]) = (2.541, 2.471);
        (SLEEP *> s[7]) = (0:0:0, 0:0:0);
        (a[0] *> co) = (2.800, 2.511);
        (a[1] *> co) = (2.418, 2.598);  // derived
        (a[2] *> co) = (2.107, 2.275);  // derived
        (a[3] *> co) = (1.796, 1.953);  // derived
        (a[4] *> co) = (1.486, 1.631);  // derived
        (a[5] *> co) = (1.175, 1.309);  // derived
        (a[6] *> co) = (0.864, 0.986);  // derived
        (a[7] *> co) = (0.553, 0.664);  // derived
        (b[0] *> co) = (2.729, 2.955);  // derived
        (b[1] *> co) = (2.419, 2.632);  // derived
        (b[2] *> co) = (2.108, 2.310);  // derived
        (b[3] *> co) = (1.797, 1.988);  // derived
        (b[4] *> co) = (1.487, 1.666);  // derived
        (b[5] *> co) = (1.176, 1.344);  // derived
        (b[6] *> co) = (0.866, 1.021);  // derived
        (b[7] *> co) = (0.554, 0.699);  // derived
        (ci *> co) = (2.470, 2.522);
        (SLEEP *> co) = (0:0:0, 0:0:0);
    endspecify
endmodule
`endcelldefine

`endif // ITSY_ITSY_RCA8_V

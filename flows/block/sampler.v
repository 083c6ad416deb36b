// Structural sampler of the itsy_sc row cells: every logic cell at least once
// (the SDPL TG and Pull forms, the 3-input SDPL gates, inv_2), plus the kit
// cells the library lacks: a tie (sky130_fd_sc_hd__conb_1) and a buffer
// (sky130_fd_sc_hd__buf_1). Hand-written for the P&R block of itsy_slice.block.
// SDPL rule: every source-connected input (inhibit/dual/and2/or2: B;
// 3-input: C) is driven by a static CMOS output, the tie, the kit buffer or a
// primary input of the block (declared CMOS-driven). SDPL outputs drive only
// gate inputs (A, B of the 3-input gates), CMOS gates and ports.
module sampler (
  input  [5:0] x,
  output [5:0] y
);
  wire n1, n2, n3, i1, lo, hi, b5;
  wire y0, y1, y3, y4, y5, y8;    // internal; y[5:0] are the outputs
  // static CMOS drivers
  itsy_sc__nand2_1 u_n1 (.A(x[0]), .B(x[1]), .Y(n1));
  itsy_sc__nor2_1  u_n2 (.A(x[2]), .B(x[3]), .Y(n2));
  itsy_sc__xor2_1  u_n3 (.A(x[4]), .B(x[5]), .Y(n3));
  itsy_sc__inv_2   u_i1 (.A(x[0]), .Y(i1));
  sky130_fd_sc_hd__conb_1 u_tie (.HI(hi), .LO(lo));
  // SDPL gates (source-connected input last)
  itsy_sc__sdpl_inhibit_tg_1   u_y0 (.A(x[1]), .B(n1), .Y(y0));
  itsy_sc__sdpl_inhibit_pull_1 u_y1 (.A(y0), .B(n2), .Y(y1));
  itsy_sc__sdpl_dual_tg_1      u_y2 (.A(y1), .B(n3), .Y(y[0]));
  itsy_sc__sdpl_dual_pull_1    u_y3 (.A(x[2]), .B(i1), .Y(y3));
  itsy_sc__sdpl_and2_1         u_y4 (.A(y[0]), .B(x[3]), .Y(y4));
  itsy_sc__sdpl_or2_1          u_y5 (.A(y3), .B(n1), .Y(y5));
  itsy_sc__sdpl_andn3_1        u_y6 (.A(y4), .B(y5), .C(n2), .Y(y[1]));
  itsy_sc__sdpl_orn3_1         u_y7 (.A(x[4]), .B(y[1]), .C(n3), .Y(y[2]));
  itsy_sc__sdpl_andp3_1        u_y8 (.A(y[2]), .B(x[5]), .C(hi), .Y(y8));
  itsy_sc__sdpl_orp3_1         u_y9 (.A(y8), .B(x[0]), .C(lo), .Y(y[3]));
  // an SDPL output reaching a source-connected input goes through a kit buffer
  sky130_fd_sc_hd__buf_1       u_b5 (.A(y5), .X(b5));
  itsy_sc__sdpl_and2_1         u_y10 (.A(x[1]), .B(b5), .Y(y[4]));
  itsy_sc__inv_1               u_y11 (.A(y8), .Y(y[5]));
endmodule

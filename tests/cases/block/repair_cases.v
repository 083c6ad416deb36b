// Repair-pass case (tests/test_block.py): one offending source-connected input
// per repair kind, with primary inputs a..d not declared CMOS-driven.
//   u1.B  primary input b          -> buffer (u1.A is a primary input too: no swap)
//   u2.B  SDPL output w1           -> swap (u2.A is driven by the CMOS nand n0)
//   u3.B  SDPL output w1           -> remap inhibit -> and2 with B = !n0
//   u4.C  SDPL output w2           -> buffer (3-input gate: no swap, no remap)
module repair_cases (input a, input b, input c, input d,
                     output y1, output y2, output y3, output y4);
  wire n0, w1, w2;
  itsy_sc__nand2_1             u0 (.A(c), .B(d), .Y(n0));
  itsy_sc__sdpl_and2_1         u1 (.A(a), .B(b), .Y(w1));
  itsy_sc__sdpl_or2_1          u2 (.A(n0), .B(w1), .Y(w2));
  itsy_sc__sdpl_inhibit_pull_1 u3 (.A(n0), .B(w1), .Y(y2));
  itsy_sc__sdpl_andn3_1        u4 (.A(a), .B(n0), .C(w2), .Y(y3));
  itsy_sc__inv_1               u5 (.A(w2), .Y(y1));
  itsy_sc__inv_1               u6 (.A(w1), .Y(y4));
endmodule

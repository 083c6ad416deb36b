// Clean SDPL fragment: every source-connected input (B of the SDPL gates) is
// driven by a static CMOS gate. Uses a sub-module, an assign and a positional
// instance to exercise the Yosys path (hierarchy + flatten).
module inv_pair(input p, output q);
  wire m;
  itsy_inv_1 i0 (.A(p), .Y(m));
  itsy_inv_1 i1 (.A(m), .Y(q));
endmodule

module slice_clean(input a, input b, output y, output z);
  wire na, nb, nn, s1, nb_alias, bb;
  itsy_inv_1 u_ia (a, na);                 // positional: A, Y
  itsy_inv_1 u_ib (.A(b), .Y(nb));
  assign nb_alias = nb;
  itsy_nand2_1 u_nand (.A(na), .B(nb), .Y(nn));
  // A is gate-only: a primary input may drive it
  itsy_sdpl_inhibit_tg u_inh (.A(a), .B(nb_alias), .Y(s1));
  // A of the AND is gate-only: an SDPL output may drive it
  itsy_sdpl_and2 u_and (.A(s1), .B(nn), .Y(y));
  inv_pair u_pair (.p(s1), .q(bb));
  itsy_sdpl_and2 u_and2 (.A(a), .B(bb), .Y(z));
endmodule

// A second module with a fault: it must not matter when slice_clean is the top.
module neighbour_bad(input a, input b, output y);
  wire s;
  itsy_sdpl_inhibit_tg g0 (.A(a), .B(b), .Y(s));
endmodule

// A behavioural model of a roles cell in the same file: the roles stub replaces it.
module itsy_inv_1(input A, output Y);
  assign Y = ~A;
endmodule

// Two SDPL gates of the library, each source-connected input driven by a
// static CMOS cell of the library: clean.
module chain_clean (input a, input b, input c, output y);
  wire nb, t, nt;
  itsy_sc__inv_1 u_inv_b (.A(b), .Y(nb));
  itsy_sc__sdpl_inhibit_tg_1 u_inh (.A(a), .B(nb), .Y(t));
  itsy_sc__inv_1 u_inv_t (.A(t), .Y(nt));
  itsy_sc__sdpl_and2_1 u_and (.A(c), .B(nt), .Y(y));
endmodule

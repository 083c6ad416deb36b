// Kit cells as the static CMOS around SDPL gates: roles come from the kit Liberty.
module slice_kit(input a, input b, output y, output z);
  wire nb, hi;
  sky130_fd_sc_hd__inv_1 u_inv (.A(b), .Y(nb));
  sky130_fd_sc_hd__conb_1 u_tie (.HI(hi), .LO());
  itsy_sdpl_inhibit_tg u_inh (.A(a), .B(nb), .Y(y));
  itsy_sdpl_and2 u_and (.A(a), .B(hi), .Y(z));  // tied through a kit tie cell: clean
endmodule

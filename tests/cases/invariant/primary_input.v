// A primary input (ci) drives the source-connected input B directly.
// slice_pi: ci undeclared (violation unless the caller declares it CMOS-driven).
// slice_pi_attr: the same, with ci marked (* itsy_cmos_driven *) on the port.
module slice_pi(input a, input ci, output y);
  itsy_sdpl_inhibit_tg u_inh (.A(a), .B(ci), .Y(y));
endmodule

module slice_pi_attr(input a, (* itsy_cmos_driven *) input ci, output y);
  itsy_sdpl_inhibit_tg u_inh (.A(a), .B(ci), .Y(y));
endmodule

// Bus port: bit 1 feeds a source input.
module slice_pi_bus(input [1:0] ab, output y);
  itsy_sdpl_and2 u_and (.A(ab[0]), .B(ab[1]), .Y(y));
endmodule

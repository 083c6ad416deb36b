// One module per policy case; each has exactly one source-connected input of interest.
module raw_constant(input a, output y);
  itsy_sdpl_and2 u_and (.A(a), .B(1'b1), .Y(y));
endmodule

module undriven_net(input a, output y);
  wire floating;
  itsy_sdpl_and2 u_and (.A(a), .B(floating), .Y(y));
endmodule

module unconnected_pin(input a, output y);
  itsy_sdpl_and2 u_and (.A(a), .B(), .Y(y));
endmodule

module two_drivers(input a, input b, output y);
  wire n;
  itsy_inv_1 u_i0 (.A(a), .Y(n));
  itsy_inv_1 u_i1 (.A(b), .Y(n));
  itsy_sdpl_and2 u_and (.A(a), .B(n), .Y(y));
endmodule

// A sleep clamp sharing the net with the CMOS driver is accepted ...
module clamp_shared(input a, input b, input sleep, output y);
  wire n;
  itsy_inv_1 u_i0 (.A(b), .Y(n));
  itsy_sleep_clamp u_cl (.SLEEP(sleep), .Y(n));
  itsy_sdpl_and2 u_and (.A(a), .B(n), .Y(y));
endmodule

// ... but a sleep cell alone is not a static CMOS driver.
module clamp_only(input a, input sleep, output y);
  wire n;
  itsy_sleep_clamp u_cl (.SLEEP(sleep), .Y(n));
  itsy_sdpl_and2 u_and (.A(a), .B(n), .Y(y));
endmodule

module behavioural(input a, input b, output y);
  wire n = ~b;
  itsy_sdpl_and2 u_and (.A(a), .B(n), .Y(y));
endmodule

module unknown_cell(input a, input b, output y);
  wire n;
  mystery_cell u_m (.A(b), .Y(n));
  itsy_sdpl_and2 u_and (.A(a), .B(n), .Y(y));
endmodule

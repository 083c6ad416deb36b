// N-bit ripple-carry adder: the behavioural model both the reference block
// (sky130_fd_sc_hd via ORFS) and the itsy-slice macro are checked against.
// Purely combinational. ORFS reads this file as SystemVerilog, so no
// identifier may be an SV keyword (bit, logic, ...).
module rca #(parameter N = 8) (
  input  [N-1:0] a,
  input  [N-1:0] b,
  input          ci,
  output [N-1:0] s,
  output         co
);
  wire [N:0] c;            // c[i] = carry into slice i
  assign c[0] = ci;
  genvar i;
  generate
    for (i = 0; i < N; i = i + 1) begin : g_slice
      assign s[i]   = a[i] ^ b[i] ^ c[i];
      assign c[i+1] = (a[i] & b[i]) | (c[i] & (a[i] ^ b[i]));
    end
  endgenerate
  assign co = c[N];
endmodule

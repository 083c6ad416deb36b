// P&R block of itsy_slice.block: the synthesised and repaired 8-bit
// ripple-carry adder (module rca, itsy_sc cells) beside the structural
// sampler that uses every other row cell. Flattened by Yosys before P&R.
module itsy_block (
  input  [7:0] a,
  input  [7:0] b,
  input        ci,
  input  [5:0] x,
  output [7:0] s,
  output       co,
  output [5:0] y
);
  rca     u_rca (.a(a), .b(b), .ci(ci), .s(s), .co(co));
  sampler u_smp (.x(x), .y(y));
endmodule

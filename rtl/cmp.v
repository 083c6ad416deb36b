// N-bit magnitude comparator (unsigned): the second RTL design of the
// SDPL-aware synthesis (itsy_slice.block). "a above b" at the first differing
// bit from the top is an inhibit function (a[i] & !b[i]), the shape the
// SDPL inhibit gates implement. Purely combinational. ORFS-safe identifiers
// (no SystemVerilog keywords).
module cmp #(parameter N = 8) (
  input  [N-1:0] a,
  input  [N-1:0] b,
  output         gt,   // a > b
  output         eq,   // a == b
  output         lt    // a < b
);
  assign gt = a > b;
  assign eq = a == b;
  assign lt = a < b;
endmodule

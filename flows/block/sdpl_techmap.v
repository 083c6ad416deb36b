// Yosys techmap: the simple gates left by `abc -g AND,NAND,OR,NOR,XOR,ANDNOT,ORNOT`
// onto itsy_sc cells. Every AND-, OR-, ANDNOT- and ORNOT-type gate becomes an
// SDPL gate (the source-connected input is B); NAND/NOR/XOR/NOT stay static CMOS.
// Which inputs then violate the SDPL source-input rule is fixed afterwards by
// itsy_slice.synth_repair. Pull forms are used: same function as the TG forms,
// smaller cells (10.01 vs 11.26 um^2).
(* techmap_celltype = "$_AND_" *)
module map_and (input A, input B, output Y);
  itsy_sc__sdpl_and2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

(* techmap_celltype = "$_OR_" *)
module map_or (input A, input B, output Y);
  itsy_sc__sdpl_or2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

// $_ANDNOT_: Y = A & !B; inhibit: Y = !A & B
(* techmap_celltype = "$_ANDNOT_" *)
module map_andnot (input A, input B, output Y);
  itsy_sc__sdpl_inhibit_pull_1 _TECHMAP_REPLACE_ (.A(B), .B(A), .Y(Y));
endmodule

// $_ORNOT_: Y = A | !B; dual: Y = !A | B
(* techmap_celltype = "$_ORNOT_" *)
module map_ornot (input A, input B, output Y);
  itsy_sc__sdpl_dual_pull_1 _TECHMAP_REPLACE_ (.A(B), .B(A), .Y(Y));
endmodule

(* techmap_celltype = "$_NAND_" *)
module map_nand (input A, input B, output Y);
  itsy_sc__nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

(* techmap_celltype = "$_NOR_" *)
module map_nor (input A, input B, output Y);
  itsy_sc__nor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

(* techmap_celltype = "$_XOR_" *)
module map_xor (input A, input B, output Y);
  itsy_sc__xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

(* techmap_celltype = "$_NOT_" *)
module map_not (input A, output Y);
  itsy_sc__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// Pseudo gates of cells.genlib -> real SG13G2 cells (pins duplicated where a 4-input cell
// stands in for a 2- or 3-input gate). Used by synth.tcl (yosys techmap).
module TG_INV   (input a, output Y);          sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(a), .C(a), .D(a), .Y(Y)); endmodule
module TG_BUF   (input a, output Y);          sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(a), .C(a), .D(a), .X(Y)); endmodule
module TG_XOR2  (input a, b, output Y);       sg13g2_xor2_1  _TECHMAP_REPLACE_ (.A(a), .B(b), .X(Y)); endmodule
module TG_XNOR2 (input a, b, output Y);       sg13g2_xnor2_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .Y(Y)); endmodule
module TG_NAND2 (input a, b, output Y);       sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(a), .C(b), .D(b), .Y(Y)); endmodule
module TG_NAND3 (input a, b, c, output Y);    sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(c), .Y(Y)); endmodule
module TG_NAND4 (input a, b, c, e, output Y); sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(e), .Y(Y)); endmodule
module TG_NOR2  (input a, b, output Y);       sg13g2_nor4_1  _TECHMAP_REPLACE_ (.A(a), .B(a), .C(b), .D(b), .Y(Y)); endmodule
module TG_NOR3  (input a, b, c, output Y);    sg13g2_nor4_1  _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(c), .Y(Y)); endmodule
module TG_NOR4  (input a, b, c, e, output Y); sg13g2_nor4_1  _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(e), .Y(Y)); endmodule
module TG_OR2   (input a, b, output Y);       sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(a), .C(b), .D(b), .X(Y)); endmodule
module TG_OR3   (input a, b, c, output Y);    sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(c), .X(Y)); endmodule
module TG_OR4   (input a, b, c, e, output Y); sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(e), .X(Y)); endmodule

// Pseudo gates of cells.genlib -> real SG13G2 4-input cells with duplicated pins.
// Used by synth.ys (yosys techmap). Every output is a real cell: nothing tied to a rail.
module SR_INV   (input a, output Y);                   sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(a), .C(a), .D(a), .Y(Y)); endmodule
module SR_NAND2 (input a, b, output Y);                sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(a), .C(b), .D(b), .Y(Y)); endmodule
module SR_NAND3 (input a, b, c, output Y);             sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(c), .Y(Y)); endmodule
module SR_NAND4 (input a, b, c, e, output Y);          sg13g2_nand4_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(e), .Y(Y)); endmodule
module SR_NOR2  (input a, b, output Y);                sg13g2_nor4_1  _TECHMAP_REPLACE_ (.A(a), .B(a), .C(b), .D(b), .Y(Y)); endmodule
module SR_NOR3  (input a, b, c, output Y);             sg13g2_nor4_1  _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(c), .Y(Y)); endmodule
module SR_NOR4  (input a, b, c, e, output Y);          sg13g2_nor4_1  _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(e), .Y(Y)); endmodule
module SR_OR2   (input a, b, output Y);                sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(a), .C(b), .D(b), .X(Y)); endmodule
module SR_OR3   (input a, b, c, output Y);             sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(c), .X(Y)); endmodule
module SR_OR4   (input a, b, c, e, output Y);          sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .D(e), .X(Y)); endmodule
module SR_BUF   (input a, output Y);                   sg13g2_or4_1   _TECHMAP_REPLACE_ (.A(a), .B(a), .C(a), .D(a), .X(Y)); endmodule
// Storage: yosys' positive-enable D latch -> the kit's sg13g2_dlhq_1 (Q follows D while GATE is high).
module \$_DLATCH_P_ (input E, D, output Q);            sg13g2_dlhq_1  _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q)); endmodule

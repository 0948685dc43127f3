// Static reference read column, 64 words x 1 bit (keeperbench issues 6 and 12).
// What the domino column has, in kit cells:
//   storage: one level-sensitive latch per word (synthesised onto sg13g2_dlhq_1), written
//            through the shared data input din while the word's write enable wwl[i] is high;
//   read selects: the decoded select sel[i] of each word enters a word-line driver
//            (sg13g2_buf_4, instantiated: a driver is chosen for its load, not synthesised;
//            its 4.48/2.96 um output stage is the kit size nearest the domino rs_driver's
//            3.6/1.0 um output inverter) which makes the row's read select rs[i];
//   read logic: q is high when a selected word holds a 1 (Yosys + ABC onto nand4/nor4/or4):
//            q = OR over i of (rs[i] AND d[i])
// The read path is combinational (no clock); the latches are the only state.
module static_ref_column (
    input  wire [63:0] sel,
    input  wire [63:0] wwl,
    input  wire        din,
    output wire        q
);
    reg  [63:0] d;
    wire [63:0] rs;
    genvar i;
    generate
        for (i = 0; i < 64; i = i + 1) begin : word
            always @* if (wwl[i]) d[i] = din;
            sg13g2_buf_4 drv (.A(sel[i]), .X(rs[i]));
        end
    endgenerate
    assign q = |(rs & d);
endmodule

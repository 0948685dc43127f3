// Static reference tag comparator (keeperbench issue 14): MATCH is high when the incoming tag
// a equals the stored tag b, bit for bit. Combinational, no clock. The width is a parameter
// (20 for the 20-bit comparator; the fan-in sweep of seed 001's Fig. 18 sets others).
// Synthesised by Yosys + ABC onto the kit's sg13g2_xor2_1 / xnor2_1 with nand4_1 / nor4_1 /
// or4_1 only (synth.tcl), placed and routed by OpenROAD-flow-scripts (config.mk).
module static_tag #(parameter N = 20) (
    input  wire [N-1:0] a,
    input  wire [N-1:0] b,
    output wire         match
);
    assign match = &(a ~^ b);
endmodule

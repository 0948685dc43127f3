// Routed block of keeperbench's row cells (issues 5 and 17): a gated precharge clock fanned out to
// column precharge lines, and a 2-bit word-select decoder, built from every one of our row cells
// beside kit cells.
//   clk_n = !(clk & en)          kit sg13g2_nand2_1
//   gclk  = !clk_n               okb_inv_2
//   pre[0], pre[1] = gclk        okb_clkbuf_4 (one per column pair)
//   pre[2], pre[3] = gclk        okb_clkbuf_2
//   pre[4] = gclk via kit sg13g2_buf_1 then okb_clkbuf_2 (a kit cell driving one of ours)
//   pre[5] = gclk                okb_clkbuf_8 (a long precharge line)
//   pre[6] = gclk                okb_clkbuf_1 (a short one)
//   pre_b = !gclk                kit sg13g2_inv_2
//   sel[0] = !a0 & !a1           okb_nand2_1 on the inverted address (okb_inv_1, okb_inv_4), okb_inv_8 drives
//   sel[1] = !(a0 | !a1)         okb_nor2_1
//   sel[2] = !(a0 & a1 & gclk)   okb_nand3_1, the select qualified by the gated clock (active low)
// Structural netlist, placed and routed as is (SYNTH_NETLIST_FILES); supplies are connected
// by the flow's global connections (VDD/VSS pins of every cell).
module okb_row_block (
    input  wire       clk,
    input  wire       en,
    input  wire       a0,
    input  wire       a1,
    output wire [6:0] pre,
    output wire       pre_b,
    output wire [2:0] sel
);
    wire clk_n, gclk, g2, a0_n, a1_n, s0_n;
    sg13g2_nand2_1 u_gate (.A(clk), .B(en), .Y(clk_n));
    okb_inv_2      u_inv  (.A(clk_n), .Y(gclk));
    okb_clkbuf_4   u_pre0 (.A(gclk), .X(pre[0]));
    okb_clkbuf_4   u_pre1 (.A(gclk), .X(pre[1]));
    okb_clkbuf_2   u_pre2 (.A(gclk), .X(pre[2]));
    okb_clkbuf_2   u_pre3 (.A(gclk), .X(pre[3]));
    sg13g2_buf_1   u_kbuf (.A(gclk), .X(g2));
    okb_clkbuf_2   u_pre4 (.A(g2), .X(pre[4]));
    okb_clkbuf_8   u_pre5 (.A(gclk), .X(pre[5]));
    okb_clkbuf_1   u_pre6 (.A(gclk), .X(pre[6]));
    sg13g2_inv_2   u_kinv (.A(gclk), .Y(pre_b));
    okb_inv_1      u_a0n  (.A(a0), .Y(a0_n));
    okb_inv_4      u_a1n  (.A(a1), .Y(a1_n));
    okb_nand2_1    u_d0   (.A(a0_n), .B(a1_n), .Y(s0_n));
    okb_inv_8      u_s0   (.A(s0_n), .Y(sel[0]));
    okb_nor2_1     u_d1   (.A(a0), .B(a1_n), .Y(sel[1]));
    okb_nand3_1    u_d2   (.A(a0), .B(a1), .C(gclk), .Y(sel[2]));
endmodule

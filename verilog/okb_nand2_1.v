// okb_nand2_1: behavioural model written by keeperbench.views, do not edit
// delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew 0.0966 ns, load 0.039 pF
`timescale 1ns/1ps
`celldefine
module okb_nand2_1 (A, B, Y, VDD, VSS);
  input A;
  input B;
  output Y;
  inout VDD;
  inout VSS;
  specparam tFALL_A = 0.242;
  specparam tFALL_B = 0.238;
  specparam tRISE_A = 0.174;
  specparam tRISE_B = 0.177;
  assign Y = ~(A&B);
  specify
    (A => Y) = (tRISE_A, tFALL_A);
    (B => Y) = (tRISE_B, tFALL_B);
  endspecify
endmodule
`endcelldefine

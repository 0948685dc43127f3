// okb_nand3_1: behavioural model written by keeperbench.views, do not edit
// delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew 0.0966 ns, load 0.039 pF
`timescale 1ns/1ps
`celldefine
module okb_nand3_1 (A, B, C, Y, VDD, VSS);
  input A;
  input B;
  input C;
  output Y;
  inout VDD;
  inout VSS;
  specparam tFALL_A = 0.329;
  specparam tFALL_B = 0.333;
  specparam tFALL_C = 0.333;
  specparam tRISE_A = 0.178;
  specparam tRISE_B = 0.181;
  specparam tRISE_C = 0.184;
  assign Y = ~(A&B&C);
  specify
    (A => Y) = (tRISE_A, tFALL_A);
    (B => Y) = (tRISE_B, tFALL_B);
    (C => Y) = (tRISE_C, tFALL_C);
  endspecify
endmodule
`endcelldefine

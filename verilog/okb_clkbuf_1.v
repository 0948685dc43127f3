// okb_clkbuf_1: behavioural model written by keeperbench.views, do not edit
// delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew 0.0966 ns, load 0.039 pF
`timescale 1ns/1ps
`celldefine
module okb_clkbuf_1 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;
  specparam tFALL = 0.174;
  specparam tRISE = 0.184;
  assign X = A;
  specify
    (A => X) = (tRISE, tFALL);
  endspecify
endmodule
`endcelldefine

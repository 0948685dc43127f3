// okb_inv_2: behavioural model written by keeperbench.views, do not edit
// delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew 0.0966 ns, load 0.039 pF
`timescale 1ns/1ps
`celldefine
module okb_inv_2 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;
  specparam tFALL = 0.106;
  specparam tRISE = 0.104;
  assign Y = ~A;
  specify
    (A => Y) = (tRISE, tFALL);
  endspecify
endmodule
`endcelldefine

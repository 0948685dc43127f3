// okb_inv_8: behavioural model written by keeperbench.views, do not edit
// delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew 0.0966 ns, load 0.039 pF
`timescale 1ns/1ps
`celldefine
module okb_inv_8 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;
  specparam tFALL = 0.051;
  specparam tRISE = 0.049;
  assign Y = ~A;
  specify
    (A => Y) = (tRISE, tFALL);
  endspecify
endmodule
`endcelldefine

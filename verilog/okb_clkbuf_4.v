// okb_clkbuf_4: behavioural model written by keeperbench.views, do not edit
// delays from liberty/okb_cells_tt.lib (tt, extracted netlist) at input slew 0.0966 ns, load 0.039 pF
`timescale 1ns/1ps
`celldefine
module okb_clkbuf_4 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;
  specparam tFALL = 0.152;
  specparam tRISE = 0.150;
  assign X = A;
  specify
    (A => X) = (tRISE, tFALL);
  endspecify
endmodule
`endcelldefine

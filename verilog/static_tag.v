// static_tag: behavioural model written by keeperbench.static_tag, do not edit
// Static reference tag comparator, 20 bits (Yosys + OpenROAD onto kit cells). Delays: measured at tt on the routed block (OpenRCX parasitics), 5 fF on match.
`timescale 1ns/1ps
`celldefine
module static_tag (a, b, match);
  input [19:0] a;
  input [19:0] b;
  output match;
  specparam tMATCH_F = 0.181;
  specparam tMATCH_R = 0.443;
  assign match = &(a ~^ b);
  specify
    (a *> match) = (tMATCH_R, tMATCH_F);
    (b *> match) = (tMATCH_R, tMATCH_F);
  endspecify
endmodule
`endcelldefine

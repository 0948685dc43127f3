// bitcell: behavioural model written by keeperbench.views, do not edit
// Delays: measured at tt on bitcell.pex.spice.
// Read paths carry no measured delay (none is measured yet).
`timescale 1ns/1ps
`celldefine
module bitcell (LBL0, LBL1, DIN, RS0, RS1, WWL, VDD, VSS);
  inout LBL0;
  inout LBL1;
  input DIN;
  input RS0;
  input RS1;
  input WWL;
  inout VDD;
  inout VSS;
  specparam tWRITE0 = 0.033;
  specparam tWRITE1 = 0.088;
  reg Q;
  wire QB = ~Q;
  // write: DIN reaches Q while WWL is high; an unknown word line makes Q unknown
  always @(WWL or DIN)
    if (WWL !== 1'b0) Q <= #(DIN ? tWRITE1 : tWRITE0) ((WWL === 1'b1) ? DIN : 1'bx);
  // read ports: pull-down only (open drain)
  assign (strong0, highz1) LBL0 = ~(RS0 & QB);
  assign (strong0, highz1) LBL1 = ~(RS1 & Q);
  specify
    (RS0 => LBL0) = 0;
    (RS1 => LBL1) = 0;
    $width(posedge WWL, tWRITE1);
    $setup(DIN, negedge WWL, tWRITE1);
  endspecify
endmodule
`endcelldefine

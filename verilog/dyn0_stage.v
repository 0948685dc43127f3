// dyn0_stage: behavioural model written by keeperbench.views, do not edit
// Shared Dyn-0 stage of the diode-partitioned column.
// No delay: timed in the column.
`timescale 1ns/1ps
`celldefine
module dyn0_stage (DYN, CLK, BIAS, OUT, VDD, VSS);
  inout DYN;
  input CLK;
  input BIAS;
  output OUT;
  inout VDD;
  inout VSS;
  pullup (weak1) (DYN);
  reg o;
  always @(CLK or DYN)
    if (CLK === 1'b0) o = 1'b0;
    else if (CLK === 1'b1) begin if (DYN === 1'b0) o = 1'b1; end
    else o = 1'bx;
  assign OUT = o;
  specify
  endspecify
endmodule
`endcelldefine

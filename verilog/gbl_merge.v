// gbl_merge: behavioural model written by keeperbench.views, do not edit
// Delays: measured at tt on gbl_merge.pex.spice, 4 inputs used, 5 fF on OUT.
// Inputs must be low while CLK is low (domino inputs); unused inputs tied low.
`timescale 1ns/1ps
`celldefine
module gbl_merge (IN0, IN1, IN2, IN3, IN4, IN5, IN6, IN7, CLK, OUT, VDD, VSS);
  input IN0;
  input IN1;
  input IN2;
  input IN3;
  input IN4;
  input IN5;
  input IN6;
  input IN7;
  input CLK;
  output OUT;
  inout VDD;
  inout VSS;
  specparam tIN_OUT = 0.066;
  specparam tRESET = 0.460;
  reg o;
  assign OUT = o;
  initial o = 1'b0;
  wire any = IN0 | IN1 | IN2 | IN3 | IN4 | IN5 | IN6 | IN7;
  // precharge resets OUT; evaluate sets it when any input is high, the keeper holds it
  always @(CLK or any)
    if (CLK === 1'b0) o = 1'b0;
    else if (CLK === 1'b1) begin
      if (any === 1'b1) o = 1'b1;
      else if (any !== 1'b0 && o !== 1'b1) o = 1'bx;
    end else o = 1'bx;
  specify
    (IN0 => OUT) = (tIN_OUT, tRESET);
    (IN1 => OUT) = (tIN_OUT, tRESET);
    (IN2 => OUT) = (tIN_OUT, tRESET);
    (IN3 => OUT) = (tIN_OUT, tRESET);
    (IN4 => OUT) = (tIN_OUT, tRESET);
    (IN5 => OUT) = (tIN_OUT, tRESET);
    (IN6 => OUT) = (tIN_OUT, tRESET);
    (IN7 => OUT) = (tIN_OUT, tRESET);
    (CLK => OUT) = (tIN_OUT, tRESET);
  endspecify
endmodule
`endcelldefine

// rs_driver: behavioural model written by keeperbench.views, do not edit
// Delays: measured at tt on rs_driver.pex.spice driving 32 extracted bit cells.
// SEL must be stable while CLK is high (set up in precharge).
`timescale 1ns/1ps
`celldefine
module rs_driver (CLK, SEL, RS, VDD, VSS);
  input CLK;
  input SEL;
  output RS;
  inout VDD;
  inout VSS;
  specparam tCLK_RS = 0.268;
  specparam tRESET = 0.361;
  reg rs;
  assign RS = rs;
  initial rs = 1'b0;
  // precharge resets RS; evaluate sets it on SEL and the keeper holds it until precharge
  always @(CLK or SEL)
    if (CLK === 1'b0) rs = 1'b0;
    else if (CLK === 1'b1) begin
      if (SEL === 1'b1) rs = 1'b1;
      else if (SEL !== 1'b0 && rs !== 1'b1) rs = 1'bx;
    end else rs = 1'bx;
  specify
    (CLK => RS) = (tCLK_RS, tRESET);
    (SEL => RS) = (tCLK_RS, tRESET);
  endspecify
endmodule
`endcelldefine

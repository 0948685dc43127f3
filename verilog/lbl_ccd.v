// lbl_ccd: behavioural model written by keeperbench.views, do not edit
// Domino local block, 16 words, 2 read ports. Delays: measured at tt on lbl_ccd.pex.spice.
`timescale 1ns/1ps
`celldefine
module lbl_ccd (CLK, OUT0, OUT1, DIN, RS0_0, RS0_1, RS0_2, RS0_3, RS0_4, RS0_5, RS0_6, RS0_7, RS0_8, RS0_9, RS0_10, RS0_11, RS0_12, RS0_13, RS0_14, RS0_15, RS1_0, RS1_1, RS1_2, RS1_3, RS1_4, RS1_5, RS1_6, RS1_7, RS1_8, RS1_9, RS1_10, RS1_11, RS1_12, RS1_13, RS1_14, RS1_15, WWL_0, WWL_1, WWL_2, WWL_3, WWL_4, WWL_5, WWL_6, WWL_7, WWL_8, WWL_9, WWL_10, WWL_11, WWL_12, WWL_13, WWL_14, WWL_15, VDD, VSS);
  input CLK;
  output OUT0;
  output OUT1;
  input DIN;
  input RS0_0;
  input RS0_1;
  input RS0_2;
  input RS0_3;
  input RS0_4;
  input RS0_5;
  input RS0_6;
  input RS0_7;
  input RS0_8;
  input RS0_9;
  input RS0_10;
  input RS0_11;
  input RS0_12;
  input RS0_13;
  input RS0_14;
  input RS0_15;
  input RS1_0;
  input RS1_1;
  input RS1_2;
  input RS1_3;
  input RS1_4;
  input RS1_5;
  input RS1_6;
  input RS1_7;
  input RS1_8;
  input RS1_9;
  input RS1_10;
  input RS1_11;
  input RS1_12;
  input RS1_13;
  input RS1_14;
  input RS1_15;
  input WWL_0;
  input WWL_1;
  input WWL_2;
  input WWL_3;
  input WWL_4;
  input WWL_5;
  input WWL_6;
  input WWL_7;
  input WWL_8;
  input WWL_9;
  input WWL_10;
  input WWL_11;
  input WWL_12;
  input WWL_13;
  input WWL_14;
  input WWL_15;
  inout VDD;
  inout VSS;
  specparam tREAD = 0.349;
  wire [15:0] rs0 = {RS0_15, RS0_14, RS0_13, RS0_12, RS0_11, RS0_10, RS0_9, RS0_8, RS0_7, RS0_6, RS0_5, RS0_4, RS0_3, RS0_2, RS0_1, RS0_0};
  wire [15:0] rs1 = {RS1_15, RS1_14, RS1_13, RS1_12, RS1_11, RS1_10, RS1_9, RS1_8, RS1_7, RS1_6, RS1_5, RS1_4, RS1_3, RS1_2, RS1_1, RS1_0};
  wire [15:0] wwl = {WWL_15, WWL_14, WWL_13, WWL_12, WWL_11, WWL_10, WWL_9, WWL_8, WWL_7, WWL_6, WWL_5, WWL_4, WWL_3, WWL_2, WWL_1, WWL_0};
  reg [15:0] q;
  integer i;
  always @(wwl or DIN)
    for (i = 0; i < 16; i = i + 1)
      if (wwl[i] !== 1'b0) q[i] <= (wwl[i] === 1'b1) ? DIN : 1'bx;
  reg o0, o1;
  always @(CLK or rs0 or rs1 or q) begin
    if (CLK === 1'b0) begin o0 = 1'b0; o1 = 1'b0; end
    else if (CLK === 1'b1) begin
      if (|(rs0 & ~q)) o0 = 1'b1;
      if (|(rs1 & q)) o1 = 1'b1;
    end else begin o0 = 1'bx; o1 = 1'bx; end
  end
  assign OUT0 = o0;
  assign OUT1 = o1;
  specify
    (RS0_0 => OUT0) = tREAD;
    (RS0_1 => OUT0) = tREAD;
    (RS0_2 => OUT0) = tREAD;
    (RS0_3 => OUT0) = tREAD;
    (RS0_4 => OUT0) = tREAD;
    (RS0_5 => OUT0) = tREAD;
    (RS0_6 => OUT0) = tREAD;
    (RS0_7 => OUT0) = tREAD;
    (RS0_8 => OUT0) = tREAD;
    (RS0_9 => OUT0) = tREAD;
    (RS0_10 => OUT0) = tREAD;
    (RS0_11 => OUT0) = tREAD;
    (RS0_12 => OUT0) = tREAD;
    (RS0_13 => OUT0) = tREAD;
    (RS0_14 => OUT0) = tREAD;
    (RS0_15 => OUT0) = tREAD;
    (RS1_0 => OUT1) = tREAD;
    (RS1_1 => OUT1) = tREAD;
    (RS1_2 => OUT1) = tREAD;
    (RS1_3 => OUT1) = tREAD;
    (RS1_4 => OUT1) = tREAD;
    (RS1_5 => OUT1) = tREAD;
    (RS1_6 => OUT1) = tREAD;
    (RS1_7 => OUT1) = tREAD;
    (RS1_8 => OUT1) = tREAD;
    (RS1_9 => OUT1) = tREAD;
    (RS1_10 => OUT1) = tREAD;
    (RS1_11 => OUT1) = tREAD;
    (RS1_12 => OUT1) = tREAD;
    (RS1_13 => OUT1) = tREAD;
    (RS1_14 => OUT1) = tREAD;
    (RS1_15 => OUT1) = tREAD;
  endspecify
endmodule
`endcelldefine

// lbl_dyn1_part: behavioural model written by keeperbench.views, do not edit
// Dyn-1 part of a diode-partitioned local block: open pull-down on the column's shared Dyn-0.
// No delay: timed in the column.
`timescale 1ns/1ps
`celldefine
module lbl_dyn1_part (DYN0, DYN1, DIN, RS0_0, RS0_1, RS0_2, RS0_3, RS0_4, RS0_5, RS0_6, RS0_7, RS0_8, RS0_9, RS0_10, RS0_11, RS0_12, RS0_13, RS0_14, RS0_15, RS1_0, RS1_1, RS1_2, RS1_3, RS1_4, RS1_5, RS1_6, RS1_7, RS1_8, RS1_9, RS1_10, RS1_11, RS1_12, RS1_13, RS1_14, RS1_15, WWL_0, WWL_1, WWL_2, WWL_3, WWL_4, WWL_5, WWL_6, WWL_7, WWL_8, WWL_9, WWL_10, WWL_11, WWL_12, WWL_13, WWL_14, WWL_15, VDD, VSS);
  inout DYN0;
  inout DYN1;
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
  wire [15:0] rs0 = {RS0_15, RS0_14, RS0_13, RS0_12, RS0_11, RS0_10, RS0_9, RS0_8, RS0_7, RS0_6, RS0_5, RS0_4, RS0_3, RS0_2, RS0_1, RS0_0};
  wire [15:0] rs1 = {RS1_15, RS1_14, RS1_13, RS1_12, RS1_11, RS1_10, RS1_9, RS1_8, RS1_7, RS1_6, RS1_5, RS1_4, RS1_3, RS1_2, RS1_1, RS1_0};
  wire [15:0] wwl = {WWL_15, WWL_14, WWL_13, WWL_12, WWL_11, WWL_10, WWL_9, WWL_8, WWL_7, WWL_6, WWL_5, WWL_4, WWL_3, WWL_2, WWL_1, WWL_0};
  reg [15:0] q;
  integer i;
  always @(wwl or DIN)
    for (i = 0; i < 16; i = i + 1)
      if (wwl[i] !== 1'b0) q[i] <= (wwl[i] === 1'b1) ? DIN : 1'bx;
  assign DYN0 = |(rs0 & ~q) ? 1'b0 : 1'bz;
  assign DYN1 = |(rs1 & q) ? 1'b0 : 1'bz;
  specify
  endspecify
endmodule
`endcelldefine

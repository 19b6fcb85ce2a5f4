// CML to 1.2 V CMOS converter, Y follows A.
`timescale 1ns / 1ps
module CML2CMOS_X1 (A, AN, Y);
  input A, AN;
  output Y;

  assign Y = A;
endmodule

// CML buffer
// The specify block is generated from the Liberty tables by python -m sg13cml.verilog.
`timescale 1ns / 1ps
`celldefine
module cml_buf_1 (A, A_N, Y, Y_N, VBIAS, VDD, VSS);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VBIAS;
  inout VDD;
  inout VSS;

  buf (Y, A);
  not (Y_N, A);

  specify
    (A => Y) = (0.0455, 0.0427);
    (A => Y_N) = (0.0465, 0.0434);
    (A_N => Y) = (0.0455, 0.0427);
    (A_N => Y_N) = (0.0465, 0.0434);
  endspecify
endmodule
`endcelldefine

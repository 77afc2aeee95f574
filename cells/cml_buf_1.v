// CML buffer
// The specify block is generated from the Liberty tables by python -m sg13cml.verilog.
`timescale 1ns / 1ps

// Y from A and A_N: x unless the pair is complementary (rows not listed give x, and z reads as x)
primitive cml_buf_1_out (Y, A, A_N);
  output Y;
  input A, A_N;
  table
  // A A_N : Y
     1  0  : 1;
     0  1  : 0;
  endtable
endprimitive

`celldefine
module cml_buf_1 (A, A_N, Y, Y_N, VBIAS, VDD, VSS);
  input A;
  input A_N;
  output Y;
  output Y_N;
  input VBIAS;
  inout VDD;
  inout VSS;

  cml_buf_1_out (Y, A, A_N);
  cml_buf_1_out (Y_N, A_N, A);

  specify
    (A => Y) = (0.0468, 0.0429);
    (A => Y_N) = (0.0478, 0.0436);
    (A_N => Y) = (0.0468, 0.0429);
    (A_N => Y_N) = (0.0478, 0.0436);
  endspecify
endmodule
`endcelldefine

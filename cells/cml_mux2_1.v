// CML two-input multiplexer
// The specify block is generated from the Liberty tables by python -m sg13cml.verilog.
`timescale 1ns / 1ps

// Y = S ? A1 : A0 from the three input pairs: x unless every pair is
// complementary (rows not listed give x, and z reads as x)
primitive cml_mux2_1_out (Y, A0, A0_N, A1, A1_N, S, S_N);
  output Y;
  input A0, A0_N, A1, A1_N, S, S_N;
  table
  // A0 A0_N A1 A1_N S S_N : Y
     0  1    0  1    0 1   : 0;
     0  1    1  0    0 1   : 0;
     1  0    0  1    0 1   : 1;
     1  0    1  0    0 1   : 1;
     0  1    0  1    1 0   : 0;
     0  1    1  0    1 0   : 1;
     1  0    0  1    1 0   : 0;
     1  0    1  0    1 0   : 1;
  endtable
endprimitive

`celldefine
module cml_mux2_1 (A0, A0_N, A1, A1_N, S, S_N, Y, Y_N, VBIAS, VDD, VSS);
  input A0;
  input A0_N;
  input A1;
  input A1_N;
  input S;
  input S_N;
  output Y;
  output Y_N;
  input VBIAS;
  inout VDD;
  inout VSS;

  cml_mux2_1_out (Y, A0, A0_N, A1, A1_N, S, S_N);
  cml_mux2_1_out (Y_N, A0_N, A0, A1_N, A1, S, S_N);

  specify
    (A0 => Y) = (0.0591, 0.0530);
    (A0 => Y_N) = (0.0602, 0.0537);
    (A0_N => Y) = (0.0591, 0.0530);
    (A0_N => Y_N) = (0.0602, 0.0537);
    (A1 => Y) = (0.0591, 0.0529);
    (A1 => Y_N) = (0.0602, 0.0538);
    (A1_N => Y) = (0.0591, 0.0529);
    (A1_N => Y_N) = (0.0602, 0.0538);
    (S => Y) = (0.0925, 0.0947);
    (S => Y_N) = (0.0933, 0.0947);
    (S_N => Y) = (0.0925, 0.0947);
    (S_N => Y_N) = (0.0933, 0.0947);
  endspecify
endmodule
`endcelldefine

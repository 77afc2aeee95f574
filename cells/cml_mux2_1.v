// CML two-input multiplexer
// The specify block is generated from the Liberty tables by python -m sg13cml.verilog.
`timescale 1ns / 1ps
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

  wire deselected;
  wire from_a0;
  wire from_a1;

  not (deselected, S);
  and (from_a0, A0, deselected);
  and (from_a1, A1, S);
  or (Y, from_a0, from_a1);
  nor (Y_N, from_a0, from_a1);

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

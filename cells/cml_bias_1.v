// CML bias generator
`timescale 1ns / 1ps
`celldefine
module cml_bias_1 (VBIAS, VDD, VSS);
  output VBIAS;
  inout VDD;
  inout VSS;
endmodule
`endcelldefine

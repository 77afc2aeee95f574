* cml_buf_1 alone, without the bias cell
.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
r1 Y VDD 1k
r2 Y_N VDD 1k
.ends

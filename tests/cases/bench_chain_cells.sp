* Stand-in cells for benches/buf_1_chain.sp
* Each output sits a set drop below VDD in each input state, plus stub_gain times the drop of input A,
* so that a nonzero gain tells the three stages apart.

.subckt cml_bias_1 VBIAS VDD VSS
vbias VBIAS VSS 0.5
.ends cml_bias_1

.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
by Y VSS v = v(VDD) - (v(A, A_N) > 0 ? {stub_y_high_drop} : {stub_y_low_drop}) - {stub_gain} * v(VDD, A)
byn Y_N VSS v = v(VDD) - (v(A, A_N) > 0 ? {stub_yn_low_drop} : {stub_yn_high_drop}) - {stub_gain} * v(VDD, A)
.ends cml_buf_1

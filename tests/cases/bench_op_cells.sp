* Stand-in cells for benches/operating_point.sp
* Each level is a .param that the test sets. The buffer's tail, supply current and pull on VBIAS follow
* the sign of v(A, A_N), so that both input states can differ. A load buffer, whose inputs sit at VDD,
* pulls nothing from VBIAS.

.subckt cml_bias_1 VBIAS VDD VSS
vset SET VSS {stub_vbias}
rset SET VBIAS 10k
vrtail RTAIL VSS {stub_rtail}
.ends cml_bias_1

.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
btail TAIL VSS v = v(A, A_N) > 0 ? {stub_tail_a_high} : {stub_tail_a_low}
bsupply VDD VSS i = v(A, A_N) > 0 ? {stub_supply_a_high} : {stub_supply_a_low}
bpull VBIAS VSS i = v(A, A_N) > 0.1 ? {stub_pull_a_high} : (v(A, A_N) < -0.1 ? {stub_pull_a_low} : 0)
ry VDD Y 1k
ryn VDD Y_N 1k
.ends cml_buf_1

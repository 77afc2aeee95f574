* Stand-in cells for benches/buf_1.sp and benches/buf_1_levels.sp
* Each output sits a set drop below VDD in each input state, scaled so that the library levels' 0.3 V
* input difference gives exactly those drops. Its logic level is v(A, A_N) seen through two matched
* lossless lines, one for each edge, with delays in ps. The minimum of the two falls with the shorter line
* and rises with the longer, and the maximum the other way round, so each edge takes exactly its own delay.
* The supply current follows the sign of v(A, A_N).

.subckt cml_bias_1 VBIAS VDD VSS
vbias VBIAS VSS 0.5
.ends cml_bias_1

.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
bsupply VDD VSS i = v(A, A_N) > 0 ? {stub_supply_a_high} : {stub_supply_a_low}

* delay the input once for each edge
bin IN VSS v = v(A, A_N)
tyf IN VSS YF VSS z0=50 td={stub_y_fall * 1e-12}
ryf YF VSS 50
tyr IN VSS YR VSS z0=50 td={stub_y_rise * 1e-12}
ryr YR VSS 50
tynr IN VSS YNR VSS z0=50 td={stub_yn_rise * 1e-12}
rynr YNR VSS 50
tynf IN VSS YNF VSS z0=50 td={stub_yn_fall * 1e-12}
rynf YNF VSS 50

* pick each output's edges
bylogic YL VSS v = {stub_y_fall} <= {stub_y_rise} ? min(v(YF), v(YR)) : max(v(YF), v(YR))
bynlogic YNL VSS v = {stub_yn_rise} <= {stub_yn_fall} ? min(v(YNR), v(YNF)) : max(v(YNR), v(YNF))

* drive the outputs
by Y VSS v = v(VDD) - ({stub_y_high_drop} + {stub_y_low_drop}) / 2 + ({stub_y_low_drop} - {stub_y_high_drop}) / 0.6 * v(YL)
byn Y_N VSS v = v(VDD) - ({stub_yn_high_drop} + {stub_yn_low_drop}) / 2 - ({stub_yn_low_drop} - {stub_yn_high_drop}) / 0.6 * v(YNL)
.ends cml_buf_1

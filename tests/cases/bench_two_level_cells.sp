* Stand-in cells for benches/two_level_levels.sp

.subckt cml_bias_1 VBIAS VDD VSS
vbias VBIAS VSS 0.5
.ends cml_bias_1

* The load's inputs have no DC path, so a stack output that nothing drives floats and the run fails.
.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
bload Y VSS v = v(A)
bload_n Y_N VSS v = v(A_N)
.ends cml_buf_1

.subckt two_level_stack D0 D0_N D1 D1_N S S_N Y Y_N VBIAS VDD VSS
* set the output levels by the D0 state
by Y VSS v = v(VDD) - (v(D0, D0_N) > 0 ? {stub_y_high_drop} : {stub_y_low_drop})
byn Y_N VSS v = v(VDD) - (v(D0, D0_N) > 0 ? {stub_yn_low_drop} : {stub_yn_high_drop})

* split 100 uA between the select sides, the share in percent on VSEL1
bsel0 VDD SEL0 i = (100 - (v(D0, D0_N) > 0 ? {stub_share_d0_high} : {stub_share_d0_low})) * 1e-6
bsel1 VDD SEL1 i = (v(D0, D0_N) > 0 ? {stub_share_d0_high} : {stub_share_d0_low}) * 1e-6
vsel0 SEL0 TAIL 0
vsel1 SEL1 TAIL 0
rtail TAIL VSS 1k
.ends two_level_stack

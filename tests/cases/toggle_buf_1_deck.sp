* cml_buf_1 toggling at 2 GHz
* header

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive the buffer at the library levels and load it with one buffer input
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
va A 0 dc {vdd-0.03} pulse({vdd-0.03} {vdd-0.33} 0 5e-11 5e-11 2e-10 5e-10)
van A_N 0 dc {vdd-0.33} pulse({vdd-0.33} {vdd-0.03} 0 5e-11 5e-11 2e-10 5e-10)
xdut A A_N Y Y_N VBIAS VDD 0 cml_buf_1
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
tran 0.5p 3e-09

* sample both outputs before the falling and the rising edge of A
meas tran y_high find v(y) at=2.5e-09
meas tran yn_low find v(y_n) at=2.5e-09
meas tran y_low find v(y) at=2.75e-09
meas tran yn_high find v(y_n) at=2.75e-09
let y_swing = y_high - y_low
let yn_swing = yn_high - yn_low
print y_swing yn_swing
quit
.endc
.end

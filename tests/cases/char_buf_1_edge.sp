* cml_buf_1 rise of A at slew 200 ps with 15 fF loads
@MODELS@
.temp 25
.param vdd=1.2
@CELLS@
xdut A A_N Y Y_N VBIAS VDD VSS cml_buf_1
vvdd VDD 0 1.2
vvss VSS 0 0
xbias VBIAS VDDBIAS VSS cml_bias_1
vbias VDDBIAS 0 1.2

* 200 ps from 20 % to 80 % is a 333.33 ps ramp from 0.87 V to 1.17 V
va A 0 pwl(0 0.87 100p 0.87 433.33p 1.17)
va_n A_N 0 pwl(0 1.17 100p 1.17 433.33p 0.87)
cy Y 0 15f
cyn Y_N 0 15f

.control
tran 1p 3n 0 1p

* delay of Y at the middle of its own levels
meas tran ylow find v(y) at=50p
meas tran yhigh find v(y) at=2.9n
let ymid = (ylow + yhigh) / 2
meas tran delay trig v(a) val=1.02 rise=1 targ v(y) val=$&ymid rise=1

* supply energy beyond the static power before and after the input's middle
meas tran ibefore find i(vvdd) at=0
meas tran iafter find i(vvdd) at=2.99n
meas tran charge integ i(vvdd) from=0 to=3n
let beyond = -1.2 * (charge - ibefore * 266.665p - iafter * (3n - 266.665p))
print beyond
quit
.endc
.end

* cml_buf_1 rise and fall of A at slew 200 ps with 15 fF loads
.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerRES.lib res_typ
.lib @MODELS@/cornerCAP.lib cap_typ
.temp 25
.param vdd=1.2
@CELLS@
xdut A A_N Y Y_N VBIAS VDD VSS cml_buf_1
vvdd VDD 0 1.2
vvss VSS 0 0
xbias VBIAS VDDBIAS VSS cml_bias_1
vbias VDDBIAS 0 1.2

* 200 ps from 20 % to 80 % is a 333.33 ps ramp between 0.87 V and 1.17 V
va A 0 pwl(0 0.87 100p 0.87 433.33p 1.17 3.1n 1.17 3.43333n 0.87)
va_n A_N 0 pwl(0 1.17 100p 1.17 433.33p 0.87 3.1n 0.87 3.43333n 1.17)
cy Y 0 15f
cyn Y_N 0 15f

.control
tran 1p 6n 0 1p

* delays of Y at the middle of its own levels before and after each edge
meas tran ylow find v(y) at=50p
meas tran yhigh find v(y) at=3n
meas tran yend find v(y) at=5.95n
let rise_middle = (ylow + yhigh) / 2
let fall_middle = (yhigh + yend) / 2
meas tran rise_delay trig v(a) val=1.02 rise=1 targ v(y) val=$&rise_middle rise=1
meas tran fall_delay trig v(a) val=1.02 fall=1 targ v(y) val=$&fall_middle fall=1

* supply energy of each edge beyond the static power before and after the input's middle
meas tran ibefore find i(vvdd) at=0
meas tran iboth find i(vvdd) at=3n
meas tran iafter find i(vvdd) at=5.99n
meas tran rise_charge integ i(vvdd) from=0 to=3n
meas tran fall_charge integ i(vvdd) from=3n to=6n
let rise_beyond = -1.2 * (rise_charge - ibefore * 266.665p - iboth * (3n - 266.665p))
let fall_beyond = -1.2 * (fall_charge - iboth * 266.665p - iafter * (3n - 266.665p))
print rise_beyond
print fall_beyond
quit
.endc
.end

buf_1: levels and delay of cml_buf_1 with one buffer load

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive the buffer at the library levels and load it with one buffer input
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
va A 0 dc {vdd-0.03} pulse({vdd-0.03} {vdd-0.33} 0.2n 50p 50p 0.45n 1n)
van A_N 0 dc {vdd-0.33} pulse({vdd-0.33} {vdd-0.03} 0.2n 50p 50p 0.45n 1n)
xdut A A_N Y Y_N VBIAS VDD 0 cml_buf_1
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
* Keep figures in shell variables, because each analysis starts a new plot.
* find the levels with A high
op
let level = v(vdd) - 0.03
set high = "$&level"
let level = v(vdd) - 0.33
set low = "$&level"
let level = v(vdd) - 0.18
set in_mid = "$&level"
let level = v(y)
set y_high = "$&level"
let level = v(y_n)
set yn_low = "$&level"
let level = -i(vdd)
set supply_high = "$&level"

* find the levels with A low
alter va dc = $low
alter van dc = $high
op
let y_low = v(y)
let yn_high = v(y_n)
let supply_ua = 1e6 * ($supply_high - i(vdd)) / 2
alter va dc = $high
alter van dc = $low

* pick the smaller and larger swing
let swing_y = $y_high - y_low
let swing_yn = yn_high - $yn_low
let swing_v = swing_y
let swing_max_v = swing_yn
if swing_yn lt swing_y
  let swing_v = swing_yn
  let swing_max_v = swing_y
end

* pick the worst high and low levels
let high_drop_v = v(vdd) - $y_high
if yn_high lt $y_high
  let high_drop_v = v(vdd) - yn_high
end
let low_drop_v = v(vdd) - y_low
if $yn_low gt y_low
  let low_drop_v = v(vdd) - $yn_low
end
print swing_v swing_max_v high_drop_v low_drop_v supply_ua

* time both edges of one period at 1 GHz
let level = ($y_high + y_low) / 2
set y_mid = "$&level"
let level = (yn_high + $yn_low) / 2
set yn_mid = "$&level"
tran 0.5p 1.2n
meas tran y_fall trig v(a) val=$in_mid fall=1 targ v(y) val=$y_mid fall=1
meas tran y_rise trig v(a) val=$in_mid rise=1 targ v(y) val=$y_mid rise=1
meas tran yn_rise trig v(a_n) val=$in_mid rise=1 targ v(y_n) val=$yn_mid rise=1
meas tran yn_fall trig v(a_n) val=$in_mid fall=1 targ v(y_n) val=$yn_mid fall=1
let delay_ps = 1e12 * y_fall
if y_rise gt y_fall
  let delay_ps = 1e12 * y_rise
end
if yn_rise gt delay_ps / 1e12
  let delay_ps = 1e12 * yn_rise
end
if yn_fall gt delay_ps / 1e12
  let delay_ps = 1e12 * yn_fall
end
print delay_ps
.endc
.end

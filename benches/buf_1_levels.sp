buf_1_levels: DC output levels of cml_buf_1 with one buffer load

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive the buffer at the library levels and load it with one buffer input
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
va A 0 dc {vdd-0.03}
van A_N 0 dc {vdd-0.33}
xdut A A_N Y Y_N VBIAS VDD 0 cml_buf_1
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
* find the levels with A high
op
let level = v(vdd) - 0.03
set high = "$&level"
let level = v(vdd) - 0.33
set low = "$&level"
let level = v(y)
set y_high = "$&level"
let level = v(y_n)
set yn_low = "$&level"

* find the levels with A low
alter va dc = $low
alter van dc = $high
op
let y_low = v(y)
let yn_high = v(y_n)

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
print swing_v swing_max_v high_drop_v low_drop_v
.endc
.end

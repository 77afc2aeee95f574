buf_1_chain: DC output levels of the third of three cml_buf_1 in a chain, with one buffer load

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive the first buffer at the library levels
vdd VDD 0 {vdd}
va A 0 dc {vdd-0.03}
van A_N 0 dc {vdd-0.33}
xfirst A A_N Y1 Y1_N VBIAS VDD 0 cml_buf_1
xsecond Y1 Y1_N Y2 Y2_N VBIAS VDD 0 cml_buf_1
xthird Y2 Y2_N Y Y_N VBIAS VDD 0 cml_buf_1

* load the third with one buffer input
vload VDDLOAD 0 {vdd}
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
* Keep figures in shell variables, because each analysis starts a new plot, and keep them as drops
* below VDD, so that the six digits of a shell variable do not round the high level.
* find the third stage's levels with A high
op
let level = v(vdd) - 0.03
set high = "$&level"
let level = v(vdd) - 0.33
set low = "$&level"
let level = v(vdd) - v(y)
set y_high_drop = "$&level"
let level = v(vdd) - v(y_n)
set yn_low_drop = "$&level"

* find them with A low
alter va dc = $low
alter van dc = $high
op
let y_low_drop = v(vdd) - v(y)
let yn_high_drop = v(vdd) - v(y_n)
alter va dc = $high
alter van dc = $low

* pick the smaller and larger swing
let swing_y = y_low_drop - ($y_high_drop)
let swing_yn = ($yn_low_drop) - yn_high_drop
let third_swing_v = swing_y
let third_swing_max_v = swing_yn
if swing_yn lt swing_y
  let third_swing_v = swing_yn
  let third_swing_max_v = swing_y
end

* pick the worst high and low levels
let third_high_drop_v = ($y_high_drop)
if yn_high_drop gt ($y_high_drop)
  let third_high_drop_v = yn_high_drop
end
let third_low_drop_v = y_low_drop
if ($yn_low_drop) lt y_low_drop
  let third_low_drop_v = ($yn_low_drop)
end
print third_high_drop_v third_low_drop_v third_swing_v third_swing_max_v
.endc
.end

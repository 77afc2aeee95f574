two_level_levels: DC output levels of a two-level stack of the buffer's devices, biased by cml_bias_1

* The stack is a schematic mux written in this deck, because cml_mux2_1 is not drawn yet. Its devices
* have the sizes of cml_buf_1: two upper pairs on a select pair, one sink, two-segment loads.
.subckt two_level_stack D0 D0_N D1 D1_N S S_N Y Y_N VBIAS VDD VSS
XR1 VDD LOAD_N VSS rppd w=0.5u l=2.38u b=0
XR2 LOAD_N Y_N VSS rppd w=0.5u l=2.38u b=0
XR3 VDD LOAD VSS rppd w=0.5u l=2.38u b=0
XR4 LOAD Y VSS rppd w=0.5u l=2.38u b=0
XM1 Y_N D0 TOP0 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 Y D0_N TOP0 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM3 Y_N D1 TOP1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM4 Y D1_N TOP1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM5 TOP0 S SEL0 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM6 TOP1 S_N SEL1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
VSEL0 SEL0 TAIL 0
VSEL1 SEL1 TAIL 0
XM7 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2
.ends two_level_stack

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* select D0, drive D1 opposite to D0 so that the off lower device's leak lands on the high side
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
vs S 0 dc {vdd-0.03}
vsn S_N 0 dc {vdd-0.33}
vd0 D0 0 dc {vdd-0.03}
vd0n D0_N 0 dc {vdd-0.33}
vd1 D1 0 dc {vdd-0.33}
vd1n D1_N 0 dc {vdd-0.03}
xdut D0 D0_N D1 D1_N S S_N Y Y_N VBIAS VDD 0 two_level_stack
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
* Keep figures in shell variables, because each analysis starts a new plot.
* find the levels with D0 high
op
let level = v(vdd) - 0.03
set high = "$&level"
let level = v(vdd) - 0.33
set low = "$&level"
let level = v(y)
set y_high = "$&level"
let level = v(y_n)
set yn_low = "$&level"
let level = 100 * i(v.xdut.vsel1) / (i(v.xdut.vsel0) + i(v.xdut.vsel1))
set share_high = "$&level"

* find the levels with D0 low, D1 still opposite
alter vd0 dc = $low
alter vd0n dc = $high
alter vd1 dc = $high
alter vd1n dc = $low
op
let y_low = v(y)
let yn_high = v(y_n)
let share_low = 100 * i(v.xdut.vsel1) / (i(v.xdut.vsel0) + i(v.xdut.vsel1))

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

* pick the larger share of the off lower device
let off_share_pct = share_low
if $share_high gt share_low
  let off_share_pct = $share_high
end
print swing_v swing_max_v high_drop_v low_drop_v off_share_pct
.endc
.end

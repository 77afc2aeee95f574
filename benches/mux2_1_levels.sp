mux2_1_levels: DC output levels of cml_mux2_1 over its eight input states, with one buffer load

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive each input pair about the middle of the library levels
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
vmid MID 0 {vdd-0.18}
va0 A0 0 dc {vdd-0.03}
ea0n A0_N MID A0 MID -1
va1 A1 0 dc {vdd-0.33}
ea1n A1_N MID A1 MID -1
vs S 0 dc {vdd-0.33}
esn S_N MID S MID -1
xdut A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD 0 cml_mux2_1
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
* Keep every state's levels in the first plot, because each analysis starts a new plot.
op
set store = $curplot
let y_level = vector(8)
let yn_level = vector(8)

* visit the eight input states
* Slots 0 to 3 hold the states with Y high and 4 to 7 those with Y low. In each half the states with
* S low come first, and the deselected input low comes before high.
foreach sel 0 1
  foreach zero 0 1
    foreach one 0 1
      let drive = v(vdd) - 0.33 + 0.3 * $sel
      alter vs dc = $&drive
      let drive = v(vdd) - 0.33 + 0.3 * $zero
      alter va0 dc = $&drive
      let drive = v(vdd) - 0.33 + 0.3 * $one
      alter va1 dc = $&drive
      op
      let selected = $zero + $sel * ($one - $zero)
      let deselected = $one + $sel * ($zero - $one)
      let slot = 4 * (1 - selected) + 2 * $sel + deselected
      let {$store}.y_level[$&slot] = v(y)
      let {$store}.yn_level[$&slot] = v(y_n)
    end
  end
end
setplot $store

* pick the smaller and larger swing
let swing_v = vecmin(y_level[0,3]) - vecmax(y_level[4,7])
let swing_yn = vecmin(yn_level[4,7]) - vecmax(yn_level[0,3])
if swing_yn lt swing_v
  let swing_v = swing_yn
end
let swing_max_v = vecmax(y_level[0,3]) - vecmin(y_level[4,7])
let swing_max_yn = vecmax(yn_level[4,7]) - vecmin(yn_level[0,3])
if swing_max_yn gt swing_max_v
  let swing_max_v = swing_max_yn
end

* pick the worst high and low levels
let high_drop_v = v(vdd) - vecmin(y_level[0,3])
if vecmin(yn_level[4,7]) lt vecmin(y_level[0,3])
  let high_drop_v = v(vdd) - vecmin(yn_level[4,7])
end
let low_drop_v = v(vdd) - vecmax(y_level[4,7])
if vecmax(yn_level[0,3]) gt vecmax(y_level[4,7])
  let low_drop_v = v(vdd) - vecmax(yn_level[0,3])
end
print swing_v swing_max_v high_drop_v low_drop_v
.endc
.end

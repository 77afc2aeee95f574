mux2_1: levels, supply current and delays of cml_mux2_1 with one buffer load

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive each input pair about the middle of the library levels
* A0 falls and rises with S low, S rises and falls around the A1 pulse, and A0 and A1 are apart
* whenever S moves.
vdd VDD 0 {vdd}
vload VDDLOAD 0 {vdd}
vmid MID 0 {vdd-0.18}
va0 A0 0 dc {vdd-0.03} pulse({vdd-0.03} {vdd-0.33} 0.2n 50p 50p 0.45n 10n)
ea0n A0_N MID A0 MID -1
va1 A1 0 dc {vdd-0.33} pulse({vdd-0.33} {vdd-0.03} 1.7n 50p 50p 0.45n 10n)
ea1n A1_N MID A1 MID -1
vs S 0 dc {vdd-0.33} pulse({vdd-0.33} {vdd-0.03} 1.2n 50p 50p 1.45n 10n)
esn S_N MID S MID -1
xdut A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD 0 cml_mux2_1
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1

.control
* Keep every state's levels in the first plot, because each analysis starts a new plot.
op
set store = $curplot
let level = v(vdd) - 0.03
set high = "$&level"
let level = v(vdd) - 0.33
set low = "$&level"
let y_level = vector(8)
let yn_level = vector(8)
let supply = vector(8)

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
      let {$store}.supply[$&slot] = -i(vdd)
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
let supply_ua = 1e6 * vecmax(supply)
print swing_v swing_max_v high_drop_v low_drop_v supply_ua

* put the inputs back at the start of the transient
alter vs dc = $low
alter va0 dc = $high
alter va1 dc = $low

* find the middle of each output's swing in each arc
* A0 moves between slots 0 and 4, S between 0 and 7, and A1 between 3 and 7.
let level = v(vdd) - 0.18
set in_mid = "$&level"
let level = (y_level[0] + y_level[4]) / 2
set a0_y_mid = "$&level"
let level = (yn_level[0] + yn_level[4]) / 2
set a0_yn_mid = "$&level"
let level = (y_level[0] + y_level[7]) / 2
set s_y_mid = "$&level"
let level = (yn_level[0] + yn_level[7]) / 2
set s_yn_mid = "$&level"
let level = (y_level[3] + y_level[7]) / 2
set a1_y_mid = "$&level"
let level = (yn_level[3] + yn_level[7]) / 2
set a1_yn_mid = "$&level"

* time every edge of the three arcs
tran 0.5p 3.2n
meas tran a0_y_fall trig v(a0) val=$in_mid fall=1 targ v(y) val=$a0_y_mid td=0.1n fall=1
meas tran a0_y_rise trig v(a0) val=$in_mid rise=1 targ v(y) val=$a0_y_mid td=0.6n rise=1
meas tran a0_yn_rise trig v(a0_n) val=$in_mid rise=1 targ v(y_n) val=$a0_yn_mid td=0.1n rise=1
meas tran a0_yn_fall trig v(a0_n) val=$in_mid fall=1 targ v(y_n) val=$a0_yn_mid td=0.6n fall=1
meas tran a1_y_rise trig v(a1) val=$in_mid rise=1 targ v(y) val=$a1_y_mid td=1.6n rise=1
meas tran a1_y_fall trig v(a1) val=$in_mid fall=1 targ v(y) val=$a1_y_mid td=2.1n fall=1
meas tran a1_yn_fall trig v(a1_n) val=$in_mid fall=1 targ v(y_n) val=$a1_yn_mid td=1.6n fall=1
meas tran a1_yn_rise trig v(a1_n) val=$in_mid rise=1 targ v(y_n) val=$a1_yn_mid td=2.1n rise=1
meas tran s_y_fall trig v(s) val=$in_mid rise=1 targ v(y) val=$s_y_mid td=1.1n fall=1
meas tran s_yn_rise trig v(s_n) val=$in_mid fall=1 targ v(y_n) val=$s_yn_mid td=1.1n rise=1
meas tran s_y_rise trig v(s) val=$in_mid fall=1 targ v(y) val=$s_y_mid td=2.6n rise=1
meas tran s_yn_fall trig v(s_n) val=$in_mid rise=1 targ v(y_n) val=$s_yn_mid td=2.6n fall=1

* pick the largest delay of each arc, of both data arcs and of all
let edges = vector(12)
let edges[0] = a0_y_fall
let edges[1] = a0_y_rise
let edges[2] = a0_yn_rise
let edges[3] = a0_yn_fall
let edges[4] = a1_y_rise
let edges[5] = a1_y_fall
let edges[6] = a1_yn_fall
let edges[7] = a1_yn_rise
let edges[8] = s_y_fall
let edges[9] = s_yn_rise
let edges[10] = s_y_rise
let edges[11] = s_yn_fall
let delay_a0_ps = 1e12 * vecmax(edges[0,3])
let delay_a1_ps = 1e12 * vecmax(edges[4,7])
let delay_s_ps = 1e12 * vecmax(edges[8,11])
let delay_data_ps = 1e12 * vecmax(edges[0,7])
let delay_ps = 1e12 * vecmax(edges)
print delay_a0_ps delay_a1_ps delay_s_ps delay_data_ps delay_ps
.endc
.end

mux2_1_steering: lower-device currents, tail node and sink margin of cml_mux2_1 in its eight input states

* feed the bias cell from its own supply
vbias VDDBIAS 0 {vdd}
xbias VBIAS VDDBIAS 0 cml_bias_1

* drive each input pair about the middle of the library levels and load the mux with one buffer input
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

* copy the lower pair and the sink with their terminals held at the probed nodes
* Extraction renumbers the cell's devices, so their currents and model variables cannot be read.
* Each copy has its device's size and gate, and the kit model's vdss of the sink copy stands for VDSAT.
* Under device mismatch each copy takes a draw of its own, not that of the device it copies, so the
* sampled margin sets the sink's VDS against the VDSAT of another draw of the same device.
xlowers LOWERS S LOWTAIL 0 sg13_lv_nmos w=8u l=0.13u ng=4
elowers LOWERS 0 xdut.feed1 0 1
xlowersn LOWERSN S_N LOWTAIL 0 sg13_lv_nmos w=8u l=0.13u ng=4
elowersn LOWERSN 0 xdut.feed0 0 1
elowtail LOWTAIL 0 xdut.tail 0 1
xsink SINK VBIAS 0 0 sg13_lv_nmos w=8u l=0.6u ng=2
esink SINK 0 xdut.tail 0 1

.control
* Keep every state's figures in the first plot, because each analysis starts a new plot.
op
set store = $curplot
foreach name y_level yn_level supply lower_s lower_sn share tail sink_drain vdsat sink
  let $name = vector(8)
end

* visit the eight input states
* Slots 0 to 3 hold the states with Y high and 4 to 7 those with Y low. In each half the states with
* S low come first, and the deselected input low comes before high. A state's name gives S, A0, A1.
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
      set state = "$sel$zero$one"
      let lower_s_{$state}_ua = -1e6 * i(elowers)
      let lower_sn_{$state}_ua = -1e6 * i(elowersn)
      let off = lower_s_{$state}_ua + $sel * (lower_sn_{$state}_ua - lower_s_{$state}_ua)
      let off_{$state}_pct = 100 * off / (lower_s_{$state}_ua + lower_sn_{$state}_ua)
      print lower_s_{$state}_ua lower_sn_{$state}_ua off_{$state}_pct
      let selected = $zero + $sel * ($one - $zero)
      let deselected = $one + $sel * ($zero - $one)
      let slot = 4 * (1 - selected) + 2 * $sel + deselected
      let {$store}.y_level[$&slot] = v(y)
      let {$store}.yn_level[$&slot] = v(y_n)
      let {$store}.supply[$&slot] = -1e6 * i(vdd)
      let {$store}.lower_s[$&slot] = lower_s_{$state}_ua
      let {$store}.lower_sn[$&slot] = lower_sn_{$state}_ua
      let {$store}.share[$&slot] = off_{$state}_pct
      let {$store}.tail[$&slot] = v(xdut.tail)
      let {$store}.sink_drain[$&slot] = v(sink)
      let {$store}.vdsat[$&slot] = @n.xsink.nsg13_lv_nmos[vdss]
      let {$store}.sink[$&slot] = -1e6 * i(esink)
    end
  end
end
setplot $store

* pick the largest off share and the lowest tail node
let off_share_pct = vecmax(share)
let tail_v = vecmin(tail)
print off_share_pct tail_v

* pick the state with the least sink margin
let margin = sink_drain - vdsat
set least = 0
foreach slot 1 2 3 4 5 6 7
  if margin[$slot] lt margin[$least]
    set least = $slot
  end
end
let margin_v = margin[$least]
let sink_drain_v = sink_drain[$least]
let vdsat_v = vdsat[$least]
let tail_ua = sink[$least]
print margin_v sink_drain_v vdsat_v tail_ua

* derive the leak from the high output, which falls when the deselected input turns opposite
* The leak lands on the high side in slots 0 and 2 and on the low side in slots 1 and 3, so the
* change of Y over the sum of both loads' drops is the leak's share of the tail.
let level_share_s0_pct = 100 * (y_level[1] - y_level[0]) / (2 * v(vdd) - y_level[1] - yn_level[1])
let level_share_s1_pct = 100 * (y_level[3] - y_level[2]) / (2 * v(vdd) - y_level[3] - yn_level[3])
let share_ratio_s0 = share[0] / level_share_s0_pct
let share_ratio_s1 = share[2] / level_share_s1_pct
let share_error_pct = 100 * abs(share_ratio_s0 - 1)
if abs(share_ratio_s1 - 1) gt abs(share_ratio_s0 - 1)
  let share_error_pct = 100 * abs(share_ratio_s1 - 1)
end
print level_share_s0_pct level_share_s1_pct share_ratio_s0 share_ratio_s1 share_error_pct

* compare the copies with the supply current, which is the mux's tail current
let lower_error = abs(lower_s + lower_sn - supply) / supply
let sink_error = abs(sink - supply) / supply
let current_error_pct = 100 * vecmax(lower_error)
if vecmax(sink_error) gt vecmax(lower_error)
  let current_error_pct = 100 * vecmax(sink_error)
end
print current_error_pct
.endc
.end

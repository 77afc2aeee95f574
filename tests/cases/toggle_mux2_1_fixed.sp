* cml_mux2_1 toggling through S at one fixed rate, outputs read at the select edges
@MODELS@
.temp @TEMP@
.param vdd=@VDD@
@CELLS@

.param rate_ghz=@RATE_GHZ@
.param period={1e-9 / rate_ghz}
.param ramp=50e-12
.param low={vdd - 0.33}
.param high={vdd - 0.03}
.csparam period={period}
.csparam stop={8 * period}
.csparam leaving_high={vdd - 0.031}
.csparam leaving_low={vdd - 0.329}

* bias cell on its own supply
xbias VBIAS VDDBIAS 0 cml_bias_1
vbias VDDBIAS 0 {vdd}

* mux under test and its load, each on its own supply
xdut A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD 0 cml_mux2_1
vdd VDD 0 {vdd}
xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1
vload VDDLOAD 0 {vdd}

* data held apart, A0 low and A1 high, so that Y follows S
va0 A0 0 {low}
va0n A0_N 0 {high}
va1 A1 0 {high}
va1n A1_N 0 {low}

* select starts low and rises a quarter period in
vs S 0 pulse({low} {high} {period / 4} {ramp} {ramp} {period / 2 - ramp} {period})
vsn S_N 0 pulse({high} {low} {period / 4} {ramp} {ramp} {period / 2 - ramp} {period})

.control
tran 0.5p $&stop

* read each output where the select pair leaves a level, in the last edges
meas tran y_top find v(y) when v(s)=$&leaving_high fall=last
meas tran y_bottom find v(y) when v(s)=$&leaving_low rise=last
meas tran yn_top find v(y_n) when v(s_n)=$&leaving_high fall=last
meas tran yn_bottom find v(y_n) when v(s_n)=$&leaving_low rise=last
let y_swing = y_top - y_bottom
let yn_swing = yn_top - yn_bottom

* peak to peak over the last period, feedthrough included
let from = 7 * period
let to = 8 * period
meas tran y_max max v(y) from=$&from to=$&to
meas tran y_min min v(y) from=$&from to=$&to
meas tran yn_max max v(y_n) from=$&from to=$&to
meas tran yn_min min v(y_n) from=$&from to=$&to
let y_peak = y_max - y_min
let yn_peak = yn_max - yn_min
print y_swing yn_swing y_peak yn_peak
quit
.endc
.end

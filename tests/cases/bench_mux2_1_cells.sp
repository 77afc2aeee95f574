* Stand-in cells for benches/mux2_1.sp and benches/mux2_1_levels.sp
* Each output sits a set drop below VDD in each of the eight input states, named by the digits of S,
* A0 and A1. Between states the drop is blended linearly in each input's differential level, so an
* output crosses the middle of its two states' levels exactly when the moving input crosses its own.
* Each input reaches each output through two matched lossless lines, one for each edge, as in
* bench_buf_1_cells.sp, with delays in ps. The supply current is blended alike.

.func blend(s, a, b, x000, x001, x010, x011, x100, x101, x110, x111) {(1 - s) * ((1 - a) * ((1 - b) * x000 + b * x001) + a * ((1 - b) * x010 + b * x011)) + s * ((1 - a) * ((1 - b) * x100 + b * x101) + a * ((1 - b) * x110 + b * x111))}

.subckt cml_bias_1 VBIAS VDD VSS
vbias VBIAS VSS 0.5
.ends cml_bias_1

* The load's inputs have no DC path, so a mux output that nothing drives floats and the run fails.
.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
bload Y VSS v = v(A)
bload_n Y_N VSS v = v(A_N)
.ends cml_buf_1

.subckt cml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD VSS
bsupply VDD VSS i = blend(v(S, S_N) / 0.6 + 0.5, v(A0, A0_N) / 0.6 + 0.5, v(A1, A1_N) / 0.6 + 0.5,
+ {stub_supply_000}, {stub_supply_001}, {stub_supply_010}, {stub_supply_011},
+ {stub_supply_100}, {stub_supply_101}, {stub_supply_110}, {stub_supply_111})

* take each input's differential level
bs SIN VSS v = v(S, S_N)
ba0 A0IN VSS v = v(A0, A0_N)
ba1 A1IN VSS v = v(A1, A1_N)

* delay each input once for each edge of Y
* S rising makes Y fall in the select arc, because A0 is high and A1 low there.
tsyr SIN VSS SYR VSS z0=50 td={stub_s_y_fall * 1e-12}
rsyr SYR VSS 50
tsyf SIN VSS SYF VSS z0=50 td={stub_s_y_rise * 1e-12}
rsyf SYF VSS 50
ta0yr A0IN VSS A0YR VSS z0=50 td={stub_a0_y_rise * 1e-12}
ra0yr A0YR VSS 50
ta0yf A0IN VSS A0YF VSS z0=50 td={stub_a0_y_fall * 1e-12}
ra0yf A0YF VSS 50
ta1yr A1IN VSS A1YR VSS z0=50 td={stub_a1_y_rise * 1e-12}
ra1yr A1YR VSS 50
ta1yf A1IN VSS A1YF VSS z0=50 td={stub_a1_y_fall * 1e-12}
ra1yf A1YF VSS 50

* delay each input once for each edge of Y_N
tsynr SIN VSS SYNR VSS z0=50 td={stub_s_yn_rise * 1e-12}
rsynr SYNR VSS 50
tsynf SIN VSS SYNF VSS z0=50 td={stub_s_yn_fall * 1e-12}
rsynf SYNF VSS 50
ta0ynr A0IN VSS A0YNR VSS z0=50 td={stub_a0_yn_fall * 1e-12}
ra0ynr A0YNR VSS 50
ta0ynf A0IN VSS A0YNF VSS z0=50 td={stub_a0_yn_rise * 1e-12}
ra0ynf A0YNF VSS 50
ta1ynr A1IN VSS A1YNR VSS z0=50 td={stub_a1_yn_fall * 1e-12}
ra1ynr A1YNR VSS 50
ta1ynf A1IN VSS A1YNF VSS z0=50 td={stub_a1_yn_rise * 1e-12}
ra1ynf A1YNF VSS 50

* pick each delayed input's edges
* The minimum of a pair rises with the later line and falls with the earlier one, the maximum the
* other way round, so each input's rise and fall take their own delays.
bsy SY VSS v = {stub_s_y_rise} <= {stub_s_y_fall} ? min(v(SYR), v(SYF)) : max(v(SYR), v(SYF))
ba0y A0Y VSS v = {stub_a0_y_fall} <= {stub_a0_y_rise} ? min(v(A0YR), v(A0YF)) : max(v(A0YR), v(A0YF))
ba1y A1Y VSS v = {stub_a1_y_fall} <= {stub_a1_y_rise} ? min(v(A1YR), v(A1YF)) : max(v(A1YR), v(A1YF))
bsyn SYN VSS v = {stub_s_yn_fall} <= {stub_s_yn_rise} ? min(v(SYNR), v(SYNF)) : max(v(SYNR), v(SYNF))
ba0yn A0YN VSS v = {stub_a0_yn_rise} <= {stub_a0_yn_fall} ? min(v(A0YNR), v(A0YNF)) : max(v(A0YNR), v(A0YNF))
ba1yn A1YN VSS v = {stub_a1_yn_rise} <= {stub_a1_yn_fall} ? min(v(A1YNR), v(A1YNF)) : max(v(A1YNR), v(A1YNF))

* drive the outputs
by Y VSS v = v(VDD) - blend(v(SY) / 0.6 + 0.5, v(A0Y) / 0.6 + 0.5, v(A1Y) / 0.6 + 0.5,
+ {stub_y_000}, {stub_y_001}, {stub_y_010}, {stub_y_011}, {stub_y_100}, {stub_y_101}, {stub_y_110}, {stub_y_111})
byn Y_N VSS v = v(VDD) - blend(v(SYN) / 0.6 + 0.5, v(A0YN) / 0.6 + 0.5, v(A1YN) / 0.6 + 0.5,
+ {stub_yn_000}, {stub_yn_001}, {stub_yn_010}, {stub_yn_011}, {stub_yn_100}, {stub_yn_101}, {stub_yn_110}, {stub_yn_111})
.ends cml_mux2_1

* Stand-in cells for benches/mux2_1_steering.sp
* The mux keeps its lower pair and sink as kit devices of the cell's sizes, with each feed held a set
* level above VSS: the selected side's level is set for each input state (digits of S, A0 and A1), the
* deselected side's is one level for all. The tail node then settles where the lower pair carries the
* sink's current, and all of the mux's supply current flows through the feeds. Each output sits a set
* drop below VDD in each state. Two sources, off unless set, add current into the tail from VDD with S
* high and take current out of the tail to VSS with S low, so that the copies miss part of the supply.

.func state(s, a, b, x000, x001, x010, x011, x100, x101, x110, x111) {s > 0 ? (a > 0 ? (b > 0 ? x111 : x110) : (b > 0 ? x101 : x100)) : (a > 0 ? (b > 0 ? x011 : x010) : (b > 0 ? x001 : x000))}

.subckt cml_bias_1 VBIAS VDD VSS
vbias VBIAS VSS {stub_vbias}
.ends cml_bias_1

* The load's inputs have no DC path, so a mux output that nothing drives floats and the run fails.
.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
bload Y VSS v = v(A)
bload_n Y_N VSS v = v(A_N)
.ends cml_buf_1

.subckt cml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD VSS
* hold the feeds
bfeed1 VDD FEED1 v = v(VDD) - (v(S, S_N) > 0 ? state(v(S, S_N), v(A0, A0_N), v(A1, A1_N),
+ {stub_feed_000}, {stub_feed_001}, {stub_feed_010}, {stub_feed_011},
+ {stub_feed_100}, {stub_feed_101}, {stub_feed_110}, {stub_feed_111}) : {stub_feed_off})
bfeed0 VDD FEED0 v = v(VDD) - (v(S, S_N) > 0 ? {stub_feed_off} : state(v(S, S_N), v(A0, A0_N), v(A1, A1_N),
+ {stub_feed_000}, {stub_feed_001}, {stub_feed_010}, {stub_feed_011},
+ {stub_feed_100}, {stub_feed_101}, {stub_feed_110}, {stub_feed_111}))

* steer and sink the tail current
XM5 FEED1 S TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM6 FEED0 S_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM7 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2

* add current past the copies
bbypass VDD TAIL i = v(S, S_N) > 0 ? {stub_bypass} : 0
bdrain TAIL VSS i = v(S, S_N) > 0 ? 0 : {stub_drain}

* drive the outputs
by Y VSS v = v(VDD) - state(v(S, S_N), v(A0, A0_N), v(A1, A1_N),
+ {stub_y_000}, {stub_y_001}, {stub_y_010}, {stub_y_011}, {stub_y_100}, {stub_y_101}, {stub_y_110}, {stub_y_111})
byn Y_N VSS v = v(VDD) - state(v(S, S_N), v(A0, A0_N), v(A1, A1_N),
+ {stub_yn_000}, {stub_yn_001}, {stub_yn_010}, {stub_yn_011}, {stub_yn_100}, {stub_yn_101}, {stub_yn_110}, {stub_yn_111})
.ends cml_mux2_1

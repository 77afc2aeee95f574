bias_1: replica bias start-up and 1x tail current

* ramp the bias cell's supply from 0
vdd VDD 0 pwl(0 0 1u {vdd})
xbias VBIAS VDD 0 cml_bias_1

* hold one 1x tail sink's drain at the replica's tail node
xsink SINK VBIAS 0 0 sg13_lv_nmos w=8u l=0.6u ng=2
esink SINK 0 xbias.RTAIL 0 1

.control
* settle for 2 us after the ramp and read the last point
tran 1n 3u
let last = length(time) - 1
let tail_ua = -1e6 * i(esink)[last]
let vbias_v = v(vbias)[last]
let replica_swing_v = v(vdd)[last] - v(xbias.rlow)[last]
let replica_tail_v = v(xbias.rtail)[last]
let replica_gate_drop_v = v(vdd)[last] - v(xbias.vhigh)[last]
let supply_ua = -1e6 * i(vdd)[last]
print tail_ua vbias_v replica_swing_v replica_tail_v replica_gate_drop_v supply_ua
.endc
.end

operating_point: tail node, saturation margin and current of the tail sinks of cml_buf_1 and of the replica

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

* copy each tail sink with its drain held at the probed drain node
* Extraction renumbers the cells' own devices, so their model variables cannot be read. These copies
* carry the same size, gate and drain voltage, and the kit model's vdss of a copy stands for VDSAT.
* Each sink's drain is its cell's tail node, TAIL in the buffer and RTAIL in the replica.
* Under device mismatch each copy takes a draw of its own, not that of the sink it copies, so the
* sampled margins set each sink's VDS against the VDSAT of another draw of the same device.
xbufsink BUFSINK VBIAS 0 0 sg13_lv_nmos w=8u l=0.6u ng=2
ebufsink BUFSINK 0 xdut.tail 0 1
xrepsink REPSINK VBIAS 0 0 sg13_lv_nmos w=8u l=0.6u ng=2
erepsink REPSINK 0 xbias.rtail 0 1

.control
* Keep figures in shell variables, because each analysis starts a new plot.
* read both sinks with A high
op
let level = v(vdd) - 0.03
set high = "$&level"
let level = v(vdd) - 0.33
set low = "$&level"
let level = v(xdut.tail)
set tail_high = "$&level"
let level = v(bufsink)
set drain_high = "$&level"
let level = @n.xbufsink.nsg13_lv_nmos[vdss]
set vdsat_high = "$&level"
let level = -1e6 * i(vdd)
set supply_high = "$&level"
let level = -1e6 * i(ebufsink)
set copy_high = "$&level"
let replica_tail_v = v(xbias.rtail)
let replica_sink_drain_v = v(repsink)
let replica_vdsat_v = @n.xrepsink.nsg13_lv_nmos[vdss]
let replica_margin_v = replica_tail_v - replica_vdsat_v
let replica_tail_ua = -1e6 * i(erepsink)
print replica_tail_v replica_sink_drain_v replica_vdsat_v replica_margin_v replica_tail_ua
let level = replica_margin_v
set replica_margin = "$&level"

* read the buffer's sink with A low
alter va dc = $low
alter van dc = $high
op
let tail_low = v(xdut.tail)
let drain_low = v(bufsink)
let vdsat_low = @n.xbufsink.nsg13_lv_nmos[vdss]
let supply_low = -1e6 * i(vdd)
let copy_low = -1e6 * i(ebufsink)
alter va dc = $high
alter van dc = $low

* pick the lower tail node
let buf_tail_v = tail_low
if ($tail_high) lt tail_low
  let buf_tail_v = ($tail_high)
end

* pick the state with the lesser margin
let margin_high = ($drain_high) - ($vdsat_high)
let margin_low = drain_low - vdsat_low
let buf_margin_v = margin_low
let buf_sink_drain_v = drain_low
let buf_vdsat_v = vdsat_low
let buf_tail_ua = supply_low
let copy_ua = copy_low
if margin_high lt margin_low
  let buf_margin_v = margin_high
  let buf_sink_drain_v = ($drain_high)
  let buf_vdsat_v = ($vdsat_high)
  let buf_tail_ua = ($supply_high)
  let copy_ua = ($copy_high)
end
print buf_tail_v buf_sink_drain_v buf_vdsat_v buf_margin_v buf_tail_ua

* pick the lesser margin of the buffer and the replica
let margin_v = buf_margin_v
if ($replica_margin) lt buf_margin_v
  let margin_v = ($replica_margin)
end
print margin_v

* compare the copy with the buffer's own sink, whose current is the buffer's supply current
let copy_pct = 100 * (copy_ua - buf_tail_ua) / buf_tail_ua
echo copy of the buffer sink $&copy_ua uA against $&buf_tail_ua uA of supply current ($&copy_pct percent)
.endc
.end

study_bench: stand-in bench for the mismatch share study

.subckt study_stack D Y VBIAS VDD VSS
XR1 VDD Y VSS rppd w=0.5u l=2.38u b=0
XM1 Y D TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
RTAIL TAIL VSS 1k
.ends study_stack

vdd VDD 0 {vdd}
vd D 0 dc {vdd-0.03}
xbias VBIAS VDD 0 study_bias
xbuf D Y1 VBIAS VDD 0 study_buf
xstack Y1 Y2 VBIAS VDD 0 study_stack

.control
op
let low_drop_v = v(vdd) - v(y2)
print low_drop_v
.endc
.end

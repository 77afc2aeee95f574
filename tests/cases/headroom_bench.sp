headroom bench: a copy of the buffer's sink with its drain at the buffer's foot

vdd VDD 0 {vdd}
xdut A A_N Y Y_N VBIAS VDD 0 small_buf
xcopy COPY VBIAS 0 0 sg13_lv_nmos w=8u l=0.6u ng=2
ecopy COPY 0 xdut.foot 0 1

.control
op
let foot_v = v(xdut.foot)
print foot_v
.endc
.end

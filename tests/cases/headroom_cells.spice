* cells for the headroom rewriting tests
.subckt small_bias VBIAS VDD VSS
XR1 VDD RLOW VSS rppd w=0.5u l=2.38u b=0
XM1 RLOW VHIGH RTAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM3 RTAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2
XM12 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends small_bias

.subckt small_buf A A_N Y Y_N VBIAS VDD VSS
XR1 VDD Y_N VSS rppd w=0.5u l=2.38u b=0
XR2 VDD Y VSS rppd w=0.5u l=2.38u b=0
XM1 Y_N A TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 Y A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4

* hold the sink's drain up
XM4 TAIL VDD FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=4

* sink the tail current
XM3 FOOT VBIAS VSS VSS sg13_lv_nmos
+ w=8u l=0.6u ng=2
.ends small_buf

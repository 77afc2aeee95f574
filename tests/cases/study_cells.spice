* Stand-in cells for the mismatch share study
.subckt study_bias VBIAS VDD VSS
XR1 VDD MID VSS rppd w=0.5u l=2.38u b=0
XM1 VBIAS VBIAS VSS VSS sg13_lv_nmos
+ w=8u l=0.6u
* second finger pair
+ ng=2 ; two fingers
XM2 MID VBIAS VSS VSS sg13_lv_nmos w=1u l=1u
.ends study_bias

.subckt study_buf A Y VBIAS VDD VSS
XR1 VDD Y VSS rppd w=0.5u l=2.38u b=0
XM1 Y A TAIL VSS sg13_lv_nmos w = 8u l = 0.13u ng=4
XM2 TAIL VBIAS VSS VSS sg13_lv_pmos w=1u l=1u
.ends study_buf

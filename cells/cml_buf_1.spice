* CML buffer
.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
* load each output with two segments
XR1 VDD LOAD_N VSS rppd w=0.5u l=2.38u b=0
XR2 LOAD_N Y_N VSS rppd w=0.5u l=2.38u b=0
XR3 VDD LOAD VSS rppd w=0.5u l=2.38u b=0
XR4 LOAD Y VSS rppd w=0.5u l=2.38u b=0

* steer the tail current
XM1 Y_N A TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 Y A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4

* sink the tail current
XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2
.ends cml_buf_1

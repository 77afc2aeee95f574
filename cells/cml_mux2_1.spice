* CML two-input multiplexer
.subckt cml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD VSS
* load each output with two segments
XR1 VDD LOAD_N VSS rppd w=0.5u l=2.38u b=0
XR2 LOAD_N Y_N VSS rppd w=0.5u l=2.38u b=0
XR3 VDD LOAD VSS rppd w=0.5u l=2.38u b=0
XR4 LOAD Y VSS rppd w=0.5u l=2.38u b=0

* steer the selected pair's current onto the shared loads
XM1 Y_N A0 FEED0 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 Y A0_N FEED0 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM3 Y_N A1 FEED1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM4 Y A1_N FEED1 VSS sg13_lv_nmos w=8u l=0.13u ng=4

* select a pair: S feeds A1, S_N feeds A0
XM5 FEED1 S TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM6 FEED0 S_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4

* sink the tail current
XM7 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2
.ends cml_mux2_1

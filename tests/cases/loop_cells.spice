* loop_cells: cut-down cml_bias_1 and cml_buf_1 in the extractor's format, for the loop break
.subckt cml_bias_1 VBIAS VDD VSS
X0 ampd ampd vhigh VDD sg13_lv_pmos w=2u l=1u
X5 vhigh ampd VBIAS VDD sg13_lv_pmos w=2u l=1u
X7 ampt rlow ampd VSS sg13_lv_nmos w=4u l=2u
X8 VSS VBIAS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u
+ w=4u l=4u
X16 VBIAS vref ampt VSS sg13_lv_nmos w=4u l=2u
X19 VSS VBIAS rtail VSS sg13_lv_nmos ad=1.36p pd=8.68u w=4u l=0.6u
X26 rlow vhigh rcs VSS sg13_lv_nmos w=2u l=0.13u
X34 rtail vhigh rcs VSS sg13_lv_nmos w=2u l=0.13u
X35 rtail VBIAS VSS VSS sg13_lv_nmos w=4u l=0.6u
X44 VDD vhigh VSS rppd l=2.38u w=0.5u
X46 rlow VDD VSS rppd l=4.76u w=0.5u
X11 ampt VSS VSS rppd l=2.38u w=0.5u
X24 vref VSS VSS rppd l=2.38u w=0.5u
X31 VDD vref VSS rppd l=2.38u w=0.5u
Cw21 VBIAS rtail 2.8549e-16
Cw1 VBIAS VSS 1.56812e-14
.ends cml_bias_1
* cml_buf_1
.subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS
X0 VSS VBIAS tail VSS sg13_lv_nmos w=4u l=0.6u
X1 Y_N A tail VSS sg13_lv_nmos w=2u l=0.13u
X3 Y A_N tail VSS sg13_lv_nmos w=2u l=0.13u
X9 VDD Y_N VSS rppd l=4.76u w=0.5u
X11 VDD Y VSS rppd l=4.76u w=0.5u
.ends cml_buf_1

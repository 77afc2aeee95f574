* CML replica bias
.subckt cml_bias_1 VBIAS VDD VSS
* copy one load
XR1 VDD RMID VSS rppd w=0.5u l=2.38u b=0
XR2 RMID RLOW VSS rppd w=0.5u l=2.38u b=0

* copy a two-level stack with both gates held on
XM1 RLOW VHIGH RCS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM2 RCS VHIGH RTAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XM3 RTAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2

* hold the stack's gates at the input high level
* The amplifier's supply current flows through XR3, which puts VHIGH about 0.03 V below VDD.
XR3 VDD VHIGH VSS rppd w=0.5u l=2.38u b=0

* divide VDD for the swing reference, VDD/3 below VDD
XR4 VDD REF1 VSS rppd w=0.5u l=2.38u b=0
XR5 REF1 REF2 VSS rppd w=0.5u l=2.38u b=0
XR6 REF2 REF3 VSS rppd w=0.5u l=2.38u b=0
XR7 REF3 VREF VSS rppd w=0.5u l=2.38u b=0
XR8 VREF REF5 VSS rppd w=0.5u l=2.38u b=0
XR9 REF5 REF6 VSS rppd w=0.5u l=2.38u b=0
XR10 REF6 REF7 VSS rppd w=0.5u l=2.38u b=0
XR11 REF7 REF8 VSS rppd w=0.5u l=2.38u b=0
XR12 REF8 REF9 VSS rppd w=0.5u l=2.38u b=0
XR13 REF9 REF10 VSS rppd w=0.5u l=2.38u b=0
XR14 REF10 REF11 VSS rppd w=0.5u l=2.38u b=0
XR15 REF11 VSS VSS rppd w=0.5u l=2.38u b=0

* move VBIAS until the replica's low output meets the reference
XM4 AMPD RLOW AMPT VSS sg13_lv_nmos w=4u l=2u ng=1
XM5 VBIAS VREF AMPT VSS sg13_lv_nmos w=4u l=2u ng=1
XM6 AMPD AMPD VHIGH VDD sg13_lv_pmos w=8u l=1u ng=4
XM7 VBIAS AMPD VHIGH VDD sg13_lv_pmos w=8u l=1u ng=4

* set the amplifier's current with a resistor tail
XR16 AMPT AMPT1 VSS rppd w=0.5u l=2.38u b=0
XR17 AMPT1 AMPT2 VSS rppd w=0.5u l=2.38u b=0
XR18 AMPT2 AMPT3 VSS rppd w=0.5u l=2.38u b=0
XR19 AMPT3 AMPT4 VSS rppd w=0.5u l=2.38u b=0
XR20 AMPT4 AMPT5 VSS rppd w=0.5u l=2.38u b=0
XR21 AMPT5 AMPT6 VSS rppd w=0.5u l=2.38u b=0
XR22 AMPT6 AMPT7 VSS rppd w=0.5u l=2.38u b=0
XR23 AMPT7 AMPT8 VSS rppd w=0.5u l=2.38u b=0
XR24 AMPT8 VSS VSS rppd w=0.5u l=2.38u b=0

* set the loop's dominant pole
XM8 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM9 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM10 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM11 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM12 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends cml_bias_1

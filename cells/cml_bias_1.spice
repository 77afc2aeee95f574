* CML replica bias
.subckt cml_bias_1 VBIAS VDD VSS
* copy the loads of two cells
XR1 VDD RMID VSS rppd w=0.5u l=2.38u b=0
XR2 VDD RMID VSS rppd w=0.5u l=2.38u b=0
XR3 RMID RLOW VSS rppd w=0.5u l=2.38u b=0
XR4 RMID RLOW VSS rppd w=0.5u l=2.38u b=0

* copy the two-level stacks of two cells with both gates held on
XM1 RLOW VHIGH RCS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XM2 RCS VHIGH RTAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8

* sink their current in two units of the cells' tail sink
XM3 RTAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2
XM4 RTAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2

* copy the off devices of both stacks, gates at VREF, so that the loop adds their leak to the tail
XM5 VDD VREF RCS VSS sg13_lv_nmos w=32u l=0.13u ng=16
XM6 OFFTOP VREF RTAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16
XM7 VDD VHIGH OFFTOP VSS sg13_lv_nmos w=32u l=0.13u ng=16

* divide VDD for the stacks' gates, VDD/36 below VDD, and the swing reference, VDD/3 below VDD
* Only gates hang on the first tap, so VHIGH sits at the input high level whatever the amplifier draws.
XR5 VDD VHIGH VSS rppd w=0.5u l=2.38u b=0
XR7 VHIGH REF2 VSS rppd w=0.5u l=2.38u b=0
XR8 REF2 REF3 VSS rppd w=0.5u l=2.38u b=0
XR9 REF3 REF4 VSS rppd w=0.5u l=2.38u b=0
XR10 REF4 REF5 VSS rppd w=0.5u l=2.38u b=0
XR11 REF5 REF6 VSS rppd w=0.5u l=2.38u b=0
XR12 REF6 REF7 VSS rppd w=0.5u l=2.38u b=0
XR13 REF7 REF8 VSS rppd w=0.5u l=2.38u b=0
XR14 REF8 REF9 VSS rppd w=0.5u l=2.38u b=0
XR15 REF9 REF10 VSS rppd w=0.5u l=2.38u b=0
XR16 REF10 REF11 VSS rppd w=0.5u l=2.38u b=0
XR17 REF11 VREF VSS rppd w=0.5u l=2.38u b=0
XR18 VREF REF13 VSS rppd w=0.5u l=2.38u b=0
XR19 REF13 REF14 VSS rppd w=0.5u l=2.38u b=0
XR20 REF14 REF15 VSS rppd w=0.5u l=2.38u b=0
XR21 REF15 REF16 VSS rppd w=0.5u l=2.38u b=0
XR22 REF16 REF17 VSS rppd w=0.5u l=2.38u b=0
XR23 REF17 REF18 VSS rppd w=0.5u l=2.38u b=0
XR24 REF18 REF19 VSS rppd w=0.5u l=2.38u b=0
XR25 REF19 REF20 VSS rppd w=0.5u l=2.38u b=0
XR26 REF20 REF21 VSS rppd w=0.5u l=2.38u b=0
XR27 REF21 REF22 VSS rppd w=0.5u l=2.38u b=0
XR28 REF22 REF23 VSS rppd w=0.5u l=2.38u b=0
XR29 REF23 REF24 VSS rppd w=0.5u l=2.38u b=0
XR30 REF24 REF25 VSS rppd w=0.5u l=2.38u b=0
XR31 REF25 REF26 VSS rppd w=0.5u l=2.38u b=0
XR32 REF26 REF27 VSS rppd w=0.5u l=2.38u b=0
XR33 REF27 REF28 VSS rppd w=0.5u l=2.38u b=0
XR34 REF28 REF29 VSS rppd w=0.5u l=2.38u b=0
XR35 REF29 REF30 VSS rppd w=0.5u l=2.38u b=0
XR36 REF30 REF31 VSS rppd w=0.5u l=2.38u b=0
XR37 REF31 REF32 VSS rppd w=0.5u l=2.38u b=0
XR38 REF32 REF33 VSS rppd w=0.5u l=2.38u b=0
XR39 REF33 REF34 VSS rppd w=0.5u l=2.38u b=0
XR40 REF34 REF35 VSS rppd w=0.5u l=2.38u b=0
XR41 REF35 VSS VSS rppd w=0.5u l=2.38u b=0

* move VBIAS until the replica's low output meets the reference
XM8 AMPD RLOW AMPT VSS sg13_lv_nmos w=4u l=4u ng=1
XM9 AMPE VREF AMPT VSS sg13_lv_nmos w=4u l=4u ng=1

* mirror both input currents onto VBIAS, so that VBIAS can swing to within a VDSAT of either rail
XM10 AMPD AMPD VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM11 VBIAS AMPD VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM17 AMPE AMPE VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM18 AMPF AMPE VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM19 AMPF AMPF VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XM20 VBIAS AMPF VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* set the amplifier's current with a resistor tail
XR42 AMPT AMPT1 VSS rppd w=0.5u l=2.38u b=0
XR43 AMPT1 AMPT2 VSS rppd w=0.5u l=2.38u b=0
XR44 AMPT2 AMPT3 VSS rppd w=0.5u l=2.38u b=0
XR45 AMPT3 AMPT4 VSS rppd w=0.5u l=2.38u b=0
XR46 AMPT4 AMPT5 VSS rppd w=0.5u l=2.38u b=0
XR47 AMPT5 AMPT6 VSS rppd w=0.5u l=2.38u b=0
XR48 AMPT6 AMPT7 VSS rppd w=0.5u l=2.38u b=0
XR49 AMPT7 AMPT8 VSS rppd w=0.5u l=2.38u b=0
XR50 AMPT8 VSS VSS rppd w=0.5u l=2.38u b=0

* set the loop's dominant pole
XM12 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM13 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM14 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM15 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM16 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM21 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM22 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM23 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM24 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM25 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends cml_bias_1

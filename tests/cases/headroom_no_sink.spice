* a cell with no tail sink
.subckt no_sink A Y VDD VSS
XR1 VDD Y VSS rppd w=0.5u l=2.38u b=0
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends no_sink

# datasheet test case: locked half of a sign-off configuration

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "bias_1_tail"
figure = "bias_1.tail_ua"
min = 100
max = 200
unit = "uA"
about = "current of one 1x tail sink on VBIAS"

[[spec]]
name = "buf_1_swing"
figure = "buf_1.swing_v"
min = 0.30
unit = "V"
about = "smaller single-ended DC swing of cml_buf_1"

[[spec]]
name = "buf_1_swing_max"
figure = "buf_1.swing_max_v"
max = 0.45
unit = "V"
about = "larger single-ended DC swing of cml_buf_1"

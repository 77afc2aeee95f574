* loop_two_pole: two transconductor stages with a known loop gain, opened at vbias and vgate
* The test adds the break of sg13cml.loop between vbias (+) and vgate.

* invert into 100 kOhm and 1 pF
g1 stage 0 vgate 0 1m
r1 stage 0 100k
c1 stage 0 1p

* follow into 2 kOhm and 0.5 pF, loaded by the same across the break
g2 0 vbias stage 0 1m
r2 vbias 0 2k
c2 vbias 0 0.5p
rb vgate 0 2k
cb vgate 0 0.5p

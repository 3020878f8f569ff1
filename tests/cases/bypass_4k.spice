* bias_dac stand-in: vb at 0.7 v through 360 ohm, rb 11 kohm, a 4 kohm switch closed with bypass_n low,
* and 150 na of leakage out of vg1
.subckt bias_dac vg1 iref b5_n b4_n b3_n b2_n b1_n b0_n half_n bypass_n vdd vss
vdiode top vss 0.7
rdiode top vb 360
rb vb vg1 11k
bswitch vg1 vb i = (v(bypass_n) < 0.5*v(vdd) ? v(vg1, vb) / 4k : 0)
ileak vg1 vss 150n
.ends bias_dac

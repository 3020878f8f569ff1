* bias_dac stand-in as dac_ideal.spice, with no binary cells
.subckt bias_dac vg1 iref b5_n b4_n b3_n b2_n b1_n b0_n half_n bypass_n vdd vss
bcode code vss v = (v(b5_n) < 0.5*v(vdd) ? 32 : 0) + (v(b4_n) < 0.5*v(vdd) ? 16 : 0)
+ + (v(b3_n) < 0.5*v(vdd) ? 8 : 0) + (v(b2_n) < 0.5*v(vdd) ? 4 : 0)
+ + (v(b1_n) < 0.5*v(vdd) ? 2 : 0) + (v(b0_n) < 0.5*v(vdd) ? 1 : 0)
bcells vdd vss i = 500u / 156 * 134
bhalf vdd vss i = 500u / 156 * (v(half_n) < 0.5*v(vdd) ? 0.5 : 0)
rvg1 vg1 vss 1meg
.ends bias_dac

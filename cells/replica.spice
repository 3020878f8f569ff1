* sensing replica, 1:16 of m1 and m2
.subckt replica irep vg1 vg2 en_n vdd vss

* four m1 fingers, 2 um x 0.25 um each, as separate instances
xmr1 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1
xmr2 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1
xmr3 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1
xmr4 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1

* 16 x the dc resistance of m1's source path, ls (0.039 ohm) and its strap (0.016 ohm)
* the shortest rsil is 0.38 ohm over the 0.87 ohm aim, 190 uV at 0.5 ma, about 0.2 % of current
xrs sr vss vss rsil w=10u l=0.5u b=0 ; 1.25 ohm

* cascode, four m2 fingers of 6.4 um x 0.13 um
xmc1 dc vg2 dr vss sg13_lv_nmos w=6.4u l=0.13u ng=1
xmc2 dc vg2 dr vss sg13_lv_nmos w=6.4u l=0.13u ng=1
xmc3 dc vg2 dr vss sg13_lv_nmos w=6.4u l=0.13u ng=1
xmc4 dc vg2 dr vss sg13_lv_nmos w=6.4u l=0.13u ng=1

* enable, pmos since irep sits near vdd
* 96 um keeps its drop under 0.1 V at ss_cold, where vsg is only 0.8 V
xsw irep en_n dc vdd sg13_lv_pmos w=96u l=0.13u ng=12
.ends replica

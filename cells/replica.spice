* sensing replica, 1:16 of m1 and m2
.subckt replica irep vg1 vg2 en_n vdd vss

* four m1 fingers, 2 um x 0.25 um each, as separate instances
xmr1 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1
xmr2 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1
xmr3 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1
xmr4 dr vg1 sr vss sg13_lv_nmos w=2u l=0.25u ng=1

* 16 x the dc resistance of ls and its source wiring
xrs sr vss vss rsil w=8u l=2.2u b=0

* cascode, four m2 fingers of 5.75 um x 0.13 um
xmc1 dc vg2 dr vss sg13_lv_nmos w=5.75u l=0.13u ng=1
xmc2 dc vg2 dr vss sg13_lv_nmos w=5.75u l=0.13u ng=1
xmc3 dc vg2 dr vss sg13_lv_nmos w=5.75u l=0.13u ng=1
xmc4 dc vg2 dr vss sg13_lv_nmos w=5.75u l=0.13u ng=1

* enable, pmos since irep sits near vdd
xsw irep en_n dc vdd sg13_lv_pmos w=20u l=0.13u ng=4

xw1 dr vss cparasitic c=3f
xw2 dc vss cparasitic c=3f
xw3 sr vss cparasitic c=2f
.ends replica

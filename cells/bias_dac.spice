* 6-bit pmos current dac into a diode replica of m1
.subckt bias_dac vg1 b5_n b4_n b3_n b2_n b1_n b0_n half_n vdd vss

* reference, (vdd - vsg) / r, about 50 ua, so a unit carries about 9 ua
xmref pg pg vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xrref pg vss vss rppd w=1u l=48u b=0 ; 12.7 kohm
xcpg pg vdd cap_cmim w=20u l=20u ; holds the mirror gate while cells switch

* base cell, 28 units, always on: 0.84 of the need at ff_hot, so the code stays 5 above 0
xmbase vb pg vdd vdd sg13_lv_pmos w=70u l=0.5u ng=28

* binary cells, unit 2.5 um x 0.5 um, each with its switch
* full code gives 1.08 of the need at ss_cold
xm5 n5 pg vdd vdd sg13_lv_pmos w=80u l=0.5u ng=32
xs5 vb b5_n n5 vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; switches scale with their cells, under 30 mV drop
xm4 n4 pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=16
xs4 vb b4_n n4 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xm3 n3 pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=8
xs3 vb b3_n n3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xm2 n2 pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=4
xs2 vb b2_n n2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm1 n1 pg vdd vdd sg13_lv_pmos w=5u l=0.5u ng=2
xs1 vb b1_n n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm0 n0 pg vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1
xs0 vb b0_n n0 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* half-lsb cell
xmh nh pg vdd vdd sg13_lv_pmos w=1.25u l=0.5u ng=1
xsh vb half_n nh vdd sg13_lv_pmos w=1u l=0.13u ng=1

* diode replica, four m1 fingers as separate instances
xmd1 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
xmd2 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
xmd3 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
xmd4 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
* same source resistor as the sensing replica, 16 x the dc resistance of ls
xrsd sd vss vss rsil w=10u l=1.84u b=0 ; 2.2 ohm

* cd and rb
xcd vb vss cap_cmim w=50u l=50u ; 3.75 pF, vb settles in a few ns with the diode's 1/gm
xrb vb vg1 vss rhigh w=1u l=7.4u b=0 ; 11 kohm keeps rf off the bias, 5 ns with vg1's load

xw1 vb vss cparasitic c=10f
xw2 pg vss cparasitic c=10f
.ends bias_dac

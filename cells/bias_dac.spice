* 6-bit pmos current dac into a diode replica of m1
.subckt bias_dac vg1 iref b5_n b4_n b3_n b2_n b1_n b0_n half_n bypass_n vdd vss

* cells mirror the comparator's reference diode, 422 um x 1 um in fingers of 10.55 um
* one 4 um finger is the lsb, 1.0 % of iref, so that every corner's need with 4 sigma of
* mismatch (11 %) lies 8 codes or more inside either rail

* base cell, always on
xmbase vb iref vdd vdd sg13_lv_pmos w=312u l=1u ng=78 ; 0.78 of iref, 0.79 of the least need (ff_hot)

* binary cells, each with its switch
* full code gives 1.40 of iref, 1.20 of the greatest need (ss_cold)
xm5 n5 iref vdd vdd sg13_lv_pmos w=128u l=1u ng=32
xs5 vb b5_n n5 vdd sg13_lv_pmos w=38.4u l=0.13u ng=6 ; switches scale with their cells
xm4 n4 iref vdd vdd sg13_lv_pmos w=64u l=1u ng=16
xs4 vb b4_n n4 vdd sg13_lv_pmos w=19.2u l=0.13u ng=3
xm3 n3 iref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xs3 vb b3_n n3 vdd sg13_lv_pmos w=9.6u l=0.13u ng=2
xm2 n2 iref vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xs2 vb b2_n n2 vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xm1 n1 iref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xs1 vb b1_n n1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xm0 n0 iref vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xs0 vb b0_n n0 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* half-lsb cell
xmh nh iref vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xsh vb half_n nh vdd sg13_lv_pmos w=1u l=0.13u ng=1

* diode replica, four m1 fingers as separate instances
xmd1 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
xmd2 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
xmd3 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
xmd4 vb vb sd vss sg13_lv_nmos w=2u l=0.25u ng=1
* same source resistor as the sensing replica, 16 x the dc resistance of m1's source path
xrsd sd vss vss rsil w=10u l=0.5u b=0 ; 1.25 ohm, the shortest rsil, for the 0.87 ohm aim

* cd and rb
xcd vb vss cap_cmim w=50u l=50u ; 3.75 pF, vb settles in a few ns with the diode's 1/gm
* rb also charges the 7.7 pF input dc block through lg and l1, which are short at dc,
* so vg1 settles with about 92 ns at tt and 144 ns at ss_cold
xrb vb vg1 vss rhigh w=1u l=7.4u b=0 ; 11 kohm keeps rf off the bias

* rb's bypass during the search, closed with bypass_n low
* a pmos in its own well at vb has no body effect and no junction bias, where an nmos from vdd
* has too little gate drive with vg1 at 0.6 to 0.7 v at ss_cold. vg1 takes the shared middle
* diffusion, because the switch's off capacitance on vg1 detunes the input match
xbp vg1 bypass_n vb vb sg13_lv_pmos w=2u l=0.13u ng=2 ; least width under 5 kohm at every code (4.4 kohm at code 0, ss_cold)
.ends bias_dac

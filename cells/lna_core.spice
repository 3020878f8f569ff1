* cascode core with the common-gate coil l3
.subckt lna_core rfin rfout vg1 vg2 vdd_rf vss

* input dc block, 4.5 pF, part of the 2.44 GHz match
xcin rfin nin cap_cmim w=55u l=55u

* input notch at 3.2 GHz, inductive at 2.44 GHz and capacitive at 5.2 GHz
xl1 nin ng1a coil l=2.54n
xc1 nin ng1a cap_cmim w=25.6u l=25.6u
* lg with the notch tank resonates cgs at both bands
xlg ng1a vg1 coil l=3.98n

* m1, 64 fingers of 2 um by 0.25 um: 62 uA/um for fT, 0.25 um for replica matching
xm1_1 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_2 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_3 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_4 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_5 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_6 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_7 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_8 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_9 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_10 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_11 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_12 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_13 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_14 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_15 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_16 d1 vg1 s1 vss sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
* ls puts the input near 49 ohm at 2.44 GHz and 32 ohm at 5.2 GHz at tt, the best balance of the two matches over the corners
xls s1 vss coil l=0.164n

* m2, 64 fingers of 6.4 um by 0.13 um: low vgs2 leaves m1 its headroom
xm2_1 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_2 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_3 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_4 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_5 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_6 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_7 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_8 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_9 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_10 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_11 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_12 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_13 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_14 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_15 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_16 d2 g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1

* l3 and c3 at m2's gate, gm2 boost 1/(1 - w^2 l3 cgs2)
* 0.16 nH puts its resonance with cgs2 near 15.5 GHz; 0.21 nH already gave k below 1 at code 63 at ss_cold
xl3 g2 g2c coil l=0.16n
* c3 30 pF, 1 ohm at 5.2 GHz, so the gate branch counts as l3 alone
xc3 g2c vss cap_cmim w=141u l=141u
* r2 isolates vg2's divider
xr2 vg2 g2c vss rppd w=1u l=19u b=0 ; 5 kohm

* output load, resonates with the drain at both bands with the notch branch
xld vdd_rf d2 coil l=2.985n
xc5 d2 vss cap_cmim w=6.8u l=6.8u ; 70 fF, sets the upper resonance at 5.2 GHz
* output notch at 3.4 GHz, series lc to vss; 5 nH, the longest coil the model allows,
* keeps the branch light at both bands; c4 balances 2.44 GHz at ss_hot against 5.2 GHz at ss with bcs caps
xl4 d2 n4 coil l=5n
xc4 n4 vss cap_cmim w=16.96u l=16.96u ; 0.434 pF, with 5 nH the notch sits at 3.42 GHz
* 0.44 pF series tap to the 50 ohm load
xcout d2 rfout cap_cmim w=17u l=17u

* estimated wire loads
xw1 vg1 vss cparasitic c=20f
xw2 d1 vss cparasitic c=15f
xw3 d2 vss cparasitic c=20f
xw4 s1 vss cparasitic c=10f
xw5 g2 vss cparasitic c=10f
.ends lna_core

* cascode core with the common-gate coil l3
.subckt lna_core rfin rfout vg1 vg2 vdd_rf vss vss_ls
* the networks' coils and capacitors, ls and the series rc at m2's gate are sized by make tune

* input dc block, 7.7 pF, part of the 2.44 GHz match
xcin rfin nin cap_cmim w=71.39u l=71.39u

* input notch near 3.1 GHz, inductive at 2.44 GHz and capacitive at 5.2 GHz
xl1 nin ng1a coil l=2.581n
xc1 nin ng1a cap_cmim w=26.3u l=26.3u
* lg with the notch tank resonates cgs at both bands
xlg ng1a vg1 coil l=3.552n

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

* m1's source returns on a pin of its own, so that the ground bond of the output network
* and the decoupling stays out of the input loop; its bond and the pad's shared part are the
* rest of the degeneration
lw_source s1 s1w 50p
* ls is short because the package adds 120 ph of its own to the source loop
xls s1w vss_ls coil l=0.037n

* m2, 64 fingers of 6.4 um by 0.13 um: low vgs2 leaves m1 its headroom
xm2_1 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_2 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_3 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_4 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_5 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_6 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_7 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_8 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_9 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_10 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_11 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_12 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_13 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_14 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_15 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_16 d2i g2 d1 vss sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
lw_drain d2i d2 50p

* l3 and c3 at m2's gate, gm2 boost 1/(1 - w^2 l3 cgs2)
* r3 damps the gate loop, whose wiring and the common ground bond gave k below 1 near 12 GHz undamped
xl3 g2 g2c coil l=0.098n
xr3 g2c g2r vss rppd w=23.5u l=0.5u b=0 ; 8.5 ohm, also what keeps k above 1 in the package stress
* the exposed pad shares 50 ph between the grounds, and cgs2 with the gate loop then rings near
* 10 GHz; a series rc at m2's gate damps it there, where a larger r3 would cost more gain at 5.2 GHz
xrsn g2 nsn vss rppd w=6.7u l=0.54u b=0 ; 31 ohm
xcsn nsn nsw cap_cmim w=19.76u l=19.76u ; 0.59 pF, 27 ohm at 10 GHz and twice that at 5.2 GHz
lw_snubber nsw vss 50p
* c3 101 pF, 0.3 ohm at 5.2 GHz, an rf ground for the gate branch in both bands
xc3 g2r g2w cap_cmim w=260u l=260u
lw_gate g2w vss 50p
* r2 isolates vg2's divider; at 2 kohm rather than 5 it charges c3 faster at power-up, yet m2's
* gate, and with it m1's current at the reset code, is still rising when the reset is released
xr2 vg2 g2r vss rppd w=1u l=7.6u b=0 ; 2 kohm

* output load, resonates with the drain at both bands with the notch branch
xld vdd_rf d2 coil l=2.467n
xc5 d2 vss cap_cmim w=8.16u l=8.16u ; 101 fF, sets the upper resonance at 5.2 GHz
* output notch at 3.4 GHz, series lc to vss; 5 nH, the longest coil the model allows,
* keeps the branch light at both bands
xl4 d2 n4 coil l=5n
xc4 n4 vss cap_cmim w=17u l=17u ; 0.436 pF, with 5 nH the notch sits at 3.41 GHz
* 0.41 pF series tap to the 50 ohm load
xcout d2 rfout cap_cmim w=16.46u l=16.46u

* vdd_rf decoupling at the top of ld; the feed's 1 nH rings with it near 0.4 GHz, so a
* third of it is damped, and the bare part keeps the supply's real part small in both bands
xcdec vdd_rf vss cap_cmim w=258u l=258u ; 100 pF
xcdamp vdd_rf ndamp cap_cmim w=182.6u l=182.6u ; 50 pF
xrdamp ndamp vss vss rppd w=31u l=0.5u b=0 ; 6.5 ohm

* estimated wire loads
xw1 vg1 vss cparasitic c=20f
xw2 d1 vss cparasitic c=15f
xw3 d2 vss cparasitic c=20f
xw4 s1 vss cparasitic c=10f
xw5 g2 vss cparasitic c=10f
.ends lna_core

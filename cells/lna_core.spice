* cascode core with the common-gate coil l3
.subckt lna_core rfin rfout vg1 vg2 vdd_rf vss
+ lg=3.4n l1=2.4n c1w=24u ls=0.45n cex=150f l3=0.3n r2=5k c3w=36u
+ ld=2.4n c5=0.4p l4=4.1n c4w=18u coutw=21u cinw=30u

* input dc block
xcin rfin nin cap_cmim w={cinw} l={cinw}

* input notch, parallel tank in series
xl1 nin ng1a coil l={l1}
xc1 nin ng1a cap_cmim w={c1w} l={c1w}
xlg ng1a vg1 coil l={lg}

* gate-source trim to set the match
xcex vg1 s1 cap_cmim w={sqrt(cex/1.5e-3)} l={sqrt(cex/1.5e-3)}

* m1, 16 x 4 fingers of 4 um at 0.25 um
xm1_1 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_2 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_3 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_4 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_5 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_6 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_7 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_8 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_9 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_10 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_11 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_12 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_13 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_14 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_15 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xm1_16 d1 vg1 s1 vss sg13_lv_nmos w=16u l=0.25u ng=4 rfmode=1
xls s1 vss coil l={ls}

* m2, 16 x 4 fingers of 3 um at 0.13 um
xm2_1 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_2 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_3 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_4 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_5 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_6 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_7 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_8 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_9 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_10 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_11 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_12 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_13 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_14 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_15 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1
xm2_16 d2 g2 d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 rfmode=1

* l3 and c3 at m2's gate
xl3 g2 g2c coil l={l3}
xc3 g2c vss cap_cmim w={c3w} l={c3w}
xr2 vg2 g2c vss rppd w=1u l={r2/260*1u} b=0

* output load and notch
xld vdd_rf d2 coil l={ld}
xc5 d2 vss cap_cmim w={sqrt(c5/1.5e-3)} l={sqrt(c5/1.5e-3)}
xl4 d2 n4 coil l={l4}
xc4 n4 vss cap_cmim w={c4w} l={c4w}
xcout d2 rfout cap_cmim w={coutw} l={coutw}

* estimated wire loads
xw1 vg1 vss cparasitic c=20f
xw2 d1 vss cparasitic c=15f
xw3 d2 vss cparasitic c=20f
xw4 s1 vss cparasitic c=10f
.ends lna_core

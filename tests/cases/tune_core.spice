* a small core for the tuning's netlist reader
.subckt lna_core rfin rfout vg1 vdd_rf vss
xcin rfin nin cap_cmim w=20u l=20u
xl1 nin vg1 coil l=2n
xm1 d1 vg1 vss vss sg13_lv_nmos w=8u l=0.25u ng=4
xld vdd_rf d1 coil l=2.5n
xr3 d1 nr vss rppd w=2u
+ l=1u b=0 ; 650 ohm
xc5 nr vss cap_cmim w=10u l=12u
xcout d1 rfout cap_cmim w=16u l=16u
lw d1 vss 1n
.ends lna_core

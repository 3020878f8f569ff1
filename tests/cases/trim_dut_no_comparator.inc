* trim_range stand-in whose top level has no comparator

vddrf vdd_rf 0 {vdd}
vdd vdd 0 {vdd}
vc5 code5 0 {vdd*c5}
vc4 code4 0 {vdd*c4}
vc3 code3 0 {vdd*c3}
vc2 code2 0 {vdd*c2}
vc1 code1 0 {vdd*c1}
vc0 code0 0 {vdd*c0}
vhf half 0 {vdd*hf}
ven cal_en 0 {vdd*en}
ipin vdd iref {pin}
vmiref iref 0 0

xtop vdd_rf trim_top
.subckt trim_top vdd_rf
rm1 vdd_rf 0 150
.ends trim_top

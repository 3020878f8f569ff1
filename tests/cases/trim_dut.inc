* trim_range stand-in for the static top level
* m1 draws 16 x unit for every dac unit that is on, and the comparator trips where the
* replica's unit a dac unit reaches the pin's current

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

* pin current into the sink through vmiref
ipin vdd iref {pin}
vmiref iref 0 0

xtop vdd_rf code5 code4 code3 code2 code1 code0 half cal_en trim_top

.subckt trim_top vdd_rf code5 code4 code3 code2 code1 code0 half cal_en
bunits units 0 v = {base} + (v(code5) > 0.6 ? 32 : 0) + (v(code4) > 0.6 ? 16 : 0) + (v(code3) > 0.6 ? 8 : 0)
+ + (v(code2) > 0.6 ? 4 : 0) + (v(code1) > 0.6 ? 2 : 0) + (v(code0) > 0.6 ? 1 : 0) + (v(half) > 0.6 ? 0.5 : 0)
bm1 vdd_rf 0 i = 16 * {unit} * v(units)
xcmp units trim_comparator
.ends trim_top

.subckt trim_comparator units
bpa pre_a 0 v = 1k * {unit} * v(units)
bpb pre_b 0 v = 1k * {pin}
.ends trim_comparator

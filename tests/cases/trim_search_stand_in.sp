* trim search on a stand-in top level whose preamp compares an ideal dac with a target in lsb
.param vdd=1.2
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 hf=1 en=0
.param target=@TARGET@

vdd vdd 0 {vdd}
vc5 s5 0 {vdd*c5}
vc4 s4 0 {vdd*c4}
vc3 s3 0 {vdd*c3}
vc2 s2 0 {vdd*c2}
vc1 s1 0 {vdd*c1}
vc0 s0 0 {vdd*c0}
vhf shf 0 {vdd*hf}
ven sen 0 {vdd*en}

xtop s5 s4 s3 s2 s1 s0 shf sen vdd top

.subckt top code5 code4 code3 code2 code1 code0 half cal_en vdd
xcmp code5 code4 code3 code2 code1 code0 half cal_en vdd preamp
.ends top

* pre_a lies below pre_b while the code is short of the target, and the half cell adds half an lsb;
* with cal_en low every trial is rejected
.subckt preamp code5 code4 code3 code2 code1 code0 half cal_en vdd
bpre pre_a 0 v = v(cal_en) > 0.5*v(vdd) ? (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + 0.5*v(half))/v(vdd) : 99
vref pre_b 0 {target}
.ends preamp

.control
set sourcepath = ( $sourcepath @INCLUDE@ )

* the parameters held opposite to the live half and cal_en sources, so that both the trials
* and the state after a reset show what the search set
alterparam hf = 0
alterparam en = 1
trim_search

op
let live_code = (32*v(s5) + 16*v(s4) + 8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0))/@vdd[dc]
let live_half = v(shf)/@vdd[dc]
let live_enable = v(sen)/@vdd[dc]
print live_code live_half live_enable

reset
op
let reset_code = (32*v(s5) + 16*v(s4) + 8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0))/@vdd[dc]
let reset_half = v(shf)/@vdd[dc]
let reset_enable = v(sen)/@vdd[dc]
print reset_code reset_half reset_enable
.endc
.end

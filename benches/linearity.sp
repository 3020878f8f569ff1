* haltrim-lna two-tone intercept near 2.44 ghz after the trim search
.include ../cells/haltrim_lna.spice
.include ../cells/lna_core.spice
.include ../cells/coil.spice
.include ../cells/cascode_bias.spice
.include ../cells/bias_dac.spice
.include ../cells/replica.spice
.include ../cells/comparator.spice

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1
.param atone=10m

* supplies
vddrf vdd_rf 0 {vdd}
vdd vdd 0 {vdd}

* logic levels through 1 kohm
vc5 s5 0 {vdd*c5}
vc4 s4 0 {vdd*c4}
vc3 s3 0 {vdd*c3}
vc2 s2 0 {vdd*c2}
vc1 s1 0 {vdd*c1}
vc0 s0 0 {vdd*c0}
vhf shf 0 {vdd*hf}
ven sen 0 {vdd*en}
rc5 s5 code5 1k
rc4 s4 code4 1k
rc3 s3 code3 1k
rc2 s2 code2 1k
rc1 s1 code1 1k
rc0 s0 code0 1k
rhf shf half 1k
ren sen cal_en 1k
rst strobe 0 1k

* reference sink, 500 ua with 1 megohm
iiref iref 0 500u
riref iref 0 1meg

xtop vdd_rf vdd 0 rfin rfout iref code5 code4 code3 code2 code1 code0 half cal_en strobe cmp haltrim_lna
xbcmp cmp_load cmp vdd 0 sg13g2_buf_1

* two tones 40 mhz apart, equal amplitude
vt1 src t1 sin(0 {atone} 2.42g)
vt2 t1 0 sin(0 {atone} 2.46g)
rsrc src rfin 50
cpadi rfin 0 80f
cpado rfout 0 80f
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames

* trim search on the preamp's dc sign, half cell off
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  let b = floor(trial/32)
  alterparam c5 = $&b
  let b = floor(trial/16) - 2*floor(trial/32)
  alterparam c4 = $&b
  let b = floor(trial/8) - 2*floor(trial/16)
  alterparam c3 = $&b
  let b = floor(trial/4) - 2*floor(trial/8)
  alterparam c2 = $&b
  let b = floor(trial/2) - 2*floor(trial/4)
  alterparam c1 = $&b
  let b = trial - 2*floor(trial/2)
  alterparam c0 = $&b
  reset
  op
  if v(xtop.xcmp.pre_a) < v(xtop.xcmp.pre_b)
    let code = trial
  end
  destroy
  let weight = weight/2
end

* calibrated state
alterparam hf = 1
alterparam en = 0
reset
op
print -i(vddrf)
print code

* -30 and -25 dbm a tone, 50 ns windows after 20 ns
save v(rfout) v(src)
alterparam atone = 0.02
reset
tran 2p 70n 0 4p
let out = v(rfout)
let src = v(src)
wrdata lin_lo.dat out src
destroy all
alterparam atone = 0.03557
reset
tran 2p 70n 0 4p
let out = v(rfout)
let src = v(src)
wrdata lin_hi.dat out src
.endc
.end

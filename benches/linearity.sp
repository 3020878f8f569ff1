* haltrim-lna two-tone intercept near 2.44 ghz after the trim search
.include include/static_dut.inc

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1
.param atone=10m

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

* trim search
set sourcepath = ( $sourcepath $ROOT/benches/include )
trim_search

* calibrated state
op
print -i(vddrf)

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

* haltrim-lna noise figure after the trim search
.options sparse
.include include/static_dut.inc

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1

* pads, with the source and load noiseless
* the source noise is added at 290 k in the reduction, since a resistor's own temp does not hold it there
cpadi rfin 0 80f
cpado rfout 0 80f
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* trim search
set sourcepath = ( $sourcepath $ROOT/benches/include )
trim_search

* calibrated state
op
print -i(vddrf)
noise v(rfout) vsrc lin 401 1e9 9e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end

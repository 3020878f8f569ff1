* haltrim-lna s-parameters after the trim search
.include include/static_dut.inc

.param vdd=1.2
.param c5=1 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1

* pads and ports
cpadi rfin 0 80f
cpado rfout 0 80f
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* trim search
set sourcepath = ( $sourcepath $ROOT/benches/include )
trim_search

* calibrated state
op
print -i(vddrf)
sp lin 240 0.1e9 12e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2

* l3 shorted by its parallel resistance at the same operating point
alter r.xtop.xcore.xl3.rp = 1m
sp lin 240 0.1e9 12e9
wrdata sp_l3short.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

* haltrim-lna drift over supply and temperature after the trim search, code frozen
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

* calibrated state at the corner's own supply and temperature
op
let i_m1 = -i(vddrf)
let vg2 = v(xtop.vg2)
let vds_m1 = v(xtop.xcore.d1) - v(xtop.xcore.s1)
let vgs_sink = v(iref_in)
let i_ref = i(vmiref)
let v_iref = v(iref)
let v_vdd = v(vdd)
echo drift calibrated: m1 $&i_m1 A, vg2 $&vg2 V, m1 vds $&vds_m1 V, sink vgs $&vgs_sink V, iref $&i_ref A at $&v_iref V
set opplot = $curplot

* the sweep steps by 40 mhz, so that both band centres are points of it
sp lin 300 0.04e9 12e9
let i_m1 = {$opplot}.i_m1 + 0*real(frequency)
let vg2 = {$opplot}.vg2 + 0*real(frequency)
let vds_m1 = {$opplot}.vds_m1 + 0*real(frequency)
let vgs_sink = {$opplot}.vgs_sink + 0*real(frequency)
let i_ref = {$opplot}.i_ref + 0*real(frequency)
let v_iref = {$opplot}.v_iref + 0*real(frequency)
let v_vdd = {$opplot}.v_vdd + 0*real(frequency)
wrdata drift_cal.dat s_1_1 s_2_1 i_m1 vg2 vds_m1 vgs_sink i_ref v_iref v_vdd
let s21_low = db(s_2_1[60])
let s21_high = db(s_2_1[129])
echo drift calibrated: s21 $&s21_low dB at 2.44 GHz and $&s21_high dB at 5.2 GHz
destroy

* code frozen, four corners of the supply and temperature ranges
foreach supply 1.08 1.32
  foreach celsius -40 85
    alterparam vdd = $supply

    * reset takes the temperature back to the deck's, so set it after the reset
    reset
    option temp = $celsius
    op
    let i_m1 = -i(vddrf)
    let vg2 = v(xtop.vg2)
    let vds_m1 = v(xtop.xcore.d1) - v(xtop.xcore.s1)
    let vgs_sink = v(iref_in)
    let i_ref = i(vmiref)
    let v_iref = v(iref)
    let v_vdd = v(vdd)
    echo drift at $supply V and $celsius C: m1 $&i_m1 A, vg2 $&vg2 V, m1 vds $&vds_m1 V, sink vgs $&vgs_sink V, iref $&i_ref A at $&v_iref V
    set opplot = $curplot

    sp lin 300 0.04e9 12e9
    let i_m1 = {$opplot}.i_m1 + 0*real(frequency)
    let vg2 = {$opplot}.vg2 + 0*real(frequency)
    let vds_m1 = {$opplot}.vds_m1 + 0*real(frequency)
    let vgs_sink = {$opplot}.vgs_sink + 0*real(frequency)
    let i_ref = {$opplot}.i_ref + 0*real(frequency)
    let v_iref = {$opplot}.v_iref + 0*real(frequency)
    let v_vdd = {$opplot}.v_vdd + 0*real(frequency)
    wrdata drift_{$supply}v_{$celsius}c.dat s_1_1 s_2_1 i_m1 vg2 vds_m1 vgs_sink i_ref v_iref v_vdd
    let s21_low = db(s_2_1[60])
    let s21_high = db(s_2_1[129])
    echo drift at $supply V and $celsius C: s21 $&s21_low dB at 2.44 GHz and $&s21_high dB at 5.2 GHz
    destroy
  end
end
.endc
.end

* haltrim-lna power-up calibration with the logic, for the mismatch samples
.include include/cells.inc
.include include/cal_fsm_xspice.inc
.include include/iref_sink.inc
.include include/application.inc

.param vdd=1.2
.param ramp=0.2u release=0.8u

* supplies ramp together through the application circuit, the bench's own logic on a third rail
vddrf vdd_rf_source 0 pwl(0 0 {ramp} {vdd})
vdd vdd_source 0 pwl(0 0 {ramp} {vdd})
vbench vdd_bench 0 pwl(0 0 {ramp} {vdd})

* reference sink, its current ramps with the supply
vmiref iref sink_out 0
iiref 0 iref_in pwl(0 0 {ramp} 500u)
xsink sink_out iref_in 0 iref_sink

* 10 mhz clock and reset through kit buffers
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk_r 100
xbclk clk clk_r vdd_bench 0 sg13g2_buf_1
vrst rst_s 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rrst rst_s rst_r 1k
xbrst rst_n rst_r vdd_bench 0 sg13g2_buf_1

* logic
xfsm clk rst_n cmp code5 code4 code3 code2 code1 code0 half cal_en strobe done bypass vdd_bench 0 cal_fsm_xspice

xtop vdd_rf vdd vss vss_ls rfin rfout iref code5 code4 code3 code2 code1 code0 half cal_en strobe bypass cmp haltrim_lna

* quiet source
rsrc rfin 0 50
cpadi rfin 0 80f
cpado rfout 0 80f
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vdd_rf) i(vddrf) i(vdd) i(vmiref) v(iref) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(xtop.vg1)

* the record ends 40 cycles after reset release, the limit for a settled current
tran 1n 4.8u 0 1n
let i_m1 = -i(vddrf)
let i_vdd = -i(vdd)
let v_vdd = v(vdd)
let v_vdd_rf = v(vdd_rf)
let done = v(done)
let iref_pin = v(iref)
let i_iref = i(vmiref)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let strobe = v(strobe)
let vg1 = v(xtop.vg1)
wrdata cal.dat i_m1 i_vdd v_vdd v_vdd_rf done iref_pin i_iref code5 code4 code3 code2 code1 code0 strobe vg1
.endc
.end

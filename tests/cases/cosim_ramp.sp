cal_fsm outputs while the logic rail ramps

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* the rail ramps over 0.5 us with reset held low, as in the power-up benches
vsupply vdd 0 PWL(0 0 0.5u {vdd})
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100
cclock clk 0 10f
vreset rst_n 0 0
vcompare cmp 0 0

.include $ROOT/benches/include/cal_fsm_xspice.inc
xlogic clk rst_n cmp code5 code4 code3 code2 code1 code0 half cal_en strobe done bypass vdd 0 cal_fsm_xspice

* the top level's input buffers as loads
xl5 l5 code5 vdd 0 sg13g2_buf_1
xl4 l4 code4 vdd 0 sg13g2_buf_1
xl3 l3 code3 vdd 0 sg13g2_buf_1
xl2 l2 code2 vdd 0 sg13g2_buf_1
xl1 l1 code1 vdd 0 sg13g2_buf_1
xl0 l0 code0 vdd 0 sg13g2_buf_1
xlh lh half vdd 0 sg13g2_buf_1
xle le cal_en vdd 0 sg13g2_buf_1
xls ls strobe vdd 0 sg13g2_buf_1
xlb lb bypass vdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 0.8u
wrdata cosim_ramp.dat v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(cal_en) v(strobe) v(done) v(bypass)
.endc

.end

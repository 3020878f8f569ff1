cal_fsm successive approximation through d_cosim

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2
.param target=37.3

vsupply vdd 0 {vdd}

* 10 MHz clock and reset
vclock clock_source 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clk 100
cclock clk 0 10f
vreset rst_n 0 PWL(0 0 230n 0 231n {vdd})

* comparator stand-in, high while the code exceeds the target
bcompare cmp 0 V = (32*(v(code5) > {vdd/2}) + 16*(v(code4) > {vdd/2}) + 8*(v(code3) > {vdd/2}) + 4*(v(code2) > {vdd/2}) + 2*(v(code1) > {vdd/2}) + (v(code0) > {vdd/2}) > {target}) ? {vdd} : 0

.include $ROOT/benches/include/cal_fsm_xspice.inc
xlogic clk rst_n cmp code5 code4 code3 code2 code1 code0 half cal_en strobe done bypass vdd 0 cal_fsm_xspice

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 3.8u
wrdata cosim_sar.dat v(clk) v(rst_n) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(half) v(cal_en) v(strobe) v(done) v(bypass)

* a core that failed to load leaves every output low
if vecmax(v(done)) < 0.5 * vecmax(v(vdd))
  echo "error: done never rose"
  quit 1
end
.endc

.end

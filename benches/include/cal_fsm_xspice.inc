.subckt cal_fsm_xspice clk rst_n cmp code5 code4 code3 code2 code1 code0 half cal_en strobe done bypass vdd vss

* comparator decision in, through the buffer that loads it
xbcmp cmp_b cmp vdd vss sg13g2_buf_1

* analog to digital
abridge_in [clk rst_n cmp_b] [clk_d rst_n_d cmp_d] cal_fsm_adc

* logic core, din = {clk, rst_n, cmp}, dout = {bypass, done, strobe, cal_en, half, code}
acore [clk_d rst_n_d cmp_d] [bypass_d done_d strobe_d cal_en_d half_d code5_d code4_d code3_d code2_d code1_d code0_d] cal_fsm_core

* digital to analog
abridge_out [bypass_d done_d strobe_d cal_en_d half_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [bypass_a done_a strobe_a cal_en_a half_a code5_a code4_a code3_a code2_a code1_a code0_a] cal_fsm_dac

* the bridge's high level is the final vdd from time zero, so every output leaves through kit
* buffers on the logic rail to stay below the ramping supply. Each line has two in series,
* because one alone passes 30 to 40 mV of the bridge's first edge through its gate-drain
* capacitance while the rail is still near zero.
xbc5a code5_b code5_a vdd vss sg13g2_buf_1
xbc5b code5 code5_b vdd vss sg13g2_buf_1
xbc4a code4_b code4_a vdd vss sg13g2_buf_1
xbc4b code4 code4_b vdd vss sg13g2_buf_1
xbc3a code3_b code3_a vdd vss sg13g2_buf_1
xbc3b code3 code3_b vdd vss sg13g2_buf_1
xbc2a code2_b code2_a vdd vss sg13g2_buf_1
xbc2b code2 code2_b vdd vss sg13g2_buf_1
xbc1a code1_b code1_a vdd vss sg13g2_buf_1
xbc1b code1 code1_b vdd vss sg13g2_buf_1
xbc0a code0_b code0_a vdd vss sg13g2_buf_1
xbc0b code0 code0_b vdd vss sg13g2_buf_1
xbha half_b half_a vdd vss sg13g2_buf_1
xbhb half half_b vdd vss sg13g2_buf_1
xbea cal_en_b cal_en_a vdd vss sg13g2_buf_1
xbeb cal_en cal_en_b vdd vss sg13g2_buf_1
xbsa strobe_b strobe_a vdd vss sg13g2_buf_1
xbsb strobe strobe_b vdd vss sg13g2_buf_1
xbda done_b done_a vdd vss sg13g2_buf_1
xbdb done done_b vdd vss sg13g2_buf_1
xbba bypass_b bypass_a vdd vss sg13g2_buf_1
xbbb bypass bypass_b vdd vss sg13g2_buf_1

.model cal_fsm_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model cal_fsm_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"] delay=10p
.model cal_fsm_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

.ends cal_fsm_xspice

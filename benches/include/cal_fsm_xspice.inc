.subckt cal_fsm_xspice clk rst_n cmp code5 code4 code3 code2 code1 code0 half cal_en strobe done

* analog to digital
abridge_in [clk rst_n cmp] [clk_d rst_n_d cmp_d] cal_fsm_adc

* logic core, din = {clk, rst_n, cmp}, dout = {done, strobe, cal_en, half, code}
acore [clk_d rst_n_d cmp_d] [done_d strobe_d cal_en_d half_d code5_d code4_d code3_d code2_d code1_d code0_d] cal_fsm_core

* digital to analog
abridge_out [done_d strobe_d cal_en_d half_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done strobe cal_en half code5 code4 code3 code2 code1 code0] cal_fsm_dac

.model cal_fsm_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model cal_fsm_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"] delay=10p
.model cal_fsm_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

.ends cal_fsm_xspice

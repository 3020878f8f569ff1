* no bias_dac here, only a cell of another name
.subckt bias_dac_spare vg1 vdd vss
rvg1 vg1 vss 1meg
.ends bias_dac_spare

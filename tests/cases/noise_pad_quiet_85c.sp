matched 3 dB pi pad at 85 C with a noiseless source resistor
.options sparse
.temp 85
vsrc src 0 dc 0 ac 1
rsource src p1 50 noisy=0
rshunt1 p1 0 291.4213562373095
rseries p1 out 17.67766952966369
rshunt2 out 0 291.4213562373095
rload out 0 50 noisy=0
.control
noise v(out) vsrc lin 51 1e9 6e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end

matched 3 dB pi pad driven by three tones through 50 ohm
vtone1 src a dc 0 sin(0 0.1 2.44e9)
vtone2 a b dc 0 sin(0 0.05 5.2e9 0 0 30)
vnotch b 0 dc 0 sin(0 0.02 3.52e9 0 0 60)
rsource src p1 50
rshunt1 p1 0 291.4213562373095
rseries p1 out 17.67766952966369
rshunt2 out 0 291.4213562373095
rload out 0 50
.control
tran 2p 50n 0 2p
set wr_singlescale
set wr_vecnames
wrdata rf.dat out src
.endc
.end

matched 3 dB pi pad between two 50 ohm ports
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
rshunt1 p1 0 291.4213562373095
rseries p1 p2 17.67766952966369
rshunt2 p2 0 291.4213562373095
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 200 0.1e9 20e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

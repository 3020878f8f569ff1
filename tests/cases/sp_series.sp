series 50 ohm resistor between two 50 ohm ports
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
rseries p1 p2 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 60 0.1e9 6e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
alter rseries = 25
sp lin 60 0.1e9 6e9
wrdata sp_l3short.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

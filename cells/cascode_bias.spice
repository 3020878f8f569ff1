* vg2 divider, about 0.95 of vdd
.subckt cascode_bias vg2 vdd vss
* 20 ua from the supply, 60 kohm in all
xrtop vdd vg2 vss rppd w=1u l=11u b=0
xrbot1 vg2 nbot vss rppd w=1u l=109u b=0
xrbot2 nbot vss vss rppd w=1u l=109u b=0
* 1.35 pF, a pole near 43 MHz with the 2.8 kohm divider; r2 and c3 in the core filter further
xcd vg2 vss cap_cmim w=30u l=30u
xw1 vg2 vss cparasitic c=5f
.ends cascode_bias

* vg2 divider, about 0.98 of vdd
.subckt cascode_bias vg2 vdd vss
* 20 ua from the supply; vg2 this close to vdd leaves m1 the drain voltage that the slow corners need at 5.2 GHz
xrtop vdd vg2 vss rppd w=1u l=4.2u b=0
xrbot1 vg2 nbot vss rppd w=1u l=109u b=0
xrbot2 nbot vss vss rppd w=1u l=109u b=0
* 1.35 pF, a pole near 0.1 GHz with the 1.2 kohm divider; r2 and c3 in the core filter further
xcd vg2 vss cap_cmim w=30u l=30u
xw1 vg2 vss cparasitic c=5f
.ends cascode_bias

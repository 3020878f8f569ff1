* replica stand-in, 550 ua from irep held at 0.9 v
.subckt replica irep vg1 vg2 en_n vdd vss
rsink irep vss 1636.363636
.ends replica

* replica stand-in, 450 ua from irep held at 0.9 v
.subckt replica irep vg1 vg2 en_n vdd vss
rsink irep vss 2000
.ends replica

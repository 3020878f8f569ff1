* lumped coil, q = 10 at 2.44 and 5.2 GHz
.subckt coil p n l=1n
* w1 = 2 pi 2.44 GHz, w2 = 2 pi 5.2 GHz
.param w1=1.5331e10 w2=3.2673e10
.param rseries={0.1*l*w1*w2/(w1+w2)} rparallel={10*l*(w1+w2)}
* 1.04 ohm per nh at dc
rs p mid {rseries}
lcoil mid n {l}
rp mid n {rparallel}
.ends coil

.subckt comparator_inv y a vdd vss wn=0.5u wp=1u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends comparator_inv

.subckt comparator_nand2 y a b vdd vss wn=1u wp=1u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends comparator_nand2

.subckt comparator irep iref cal_en strobe cmp vdd vss

* reference diode on the iref pin, kept on so that the dac follows iref
* 422 um x 1 um in four units of ten fingers, gm/id near 11
xd1 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10 ; ten fingers a unit keep the extraction small, 8 % over the 2.5 um fingers' width holds the dac codes
xd2 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10
xd3 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10
xd4 iref iref vdd vdd sg13_lv_pmos w=105.5u l=1u ng=10

* copy of iref into the sense node
* 435 um against the diode's 422 make up what its 0.3 V vsd loses to the diode's vsg
xy1 irep iref vdd vdd sg13_lv_pmos w=108.7u l=1u ng=10 ; 10.87 um fingers put the extracted trip point at tt near zero
xy2 irep iref vdd vdd sg13_lv_pmos w=108.7u l=1u ng=10
xy3 irep iref vdd vdd sg13_lv_pmos w=108.7u l=1u ng=10
xy4 irep iref vdd vdd sg13_lv_pmos w=108.7u l=1u ng=10

* sense resistor and level
* the copy sources and the replica sinks, so only their difference flows in rs
xrs irep level vss rppd w=2u l=7.7u b=0 ; 1 kohm, 3 mV a code
xrt vdd level vss rppd w=1u l=19u b=0 ; four equal 5 kohm units put level at 0.75 vdd
xrb1 level lv1 vss rppd w=1u l=19u b=0
xrb2 lv1 lv2 vss rppd w=1u l=19u b=0
xrb3 lv2 lvs vss rppd w=1u l=19u b=0
xls lvs cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; off after calibration, so level and irep rise to vdd and the copy stops

* preamp bias
xi1 en_b cal_en vdd vss comparator_inv
xbs bias_top en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; 20 mV drop at 20 uA
xbr bias_top nbias vss rppd w=0.5u l=80u b=0 ; 41 kohm for 19 uA at tt
xbd nbias nbias vss vss sg13_lv_nmos w=5u l=2u ng=1 ; mirror unit, 4 uA/um, long for matching
xbo nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; ties the mirror off

* preamp
xt1 tail nbias vss vss sg13_lv_nmos w=5u l=2u ng=1 ; two units for 40 uA
xt2 tail nbias vss vss sg13_lv_nmos w=5u l=2u ng=1
xma1 pre_a irep tail vss sg13_lv_nmos w=30u l=2u ng=6 ; 120 um^2 a side for 0.5 mV sigma, gm/id 21
xma2 pre_a irep tail vss sg13_lv_nmos w=30u l=2u ng=6
xmb1 pre_b level tail vss sg13_lv_nmos w=30u l=2u ng=6
xmb2 pre_b level tail vss sg13_lv_nmos w=30u l=2u ng=6
* loads in two series halves each, drawn abba between dummies
xpa1 vdd mid_a vss rppd w=1u l=38u b=0 ; 20 kohm a load, 0.38 V drop for a gain of 8
xpa2 mid_a pre_a vss rppd w=1u l=38u b=0
xpb1 vdd mid_b vss rppd w=1u l=38u b=0
xpb2 mid_b pre_b vss rppd w=1u l=38u b=0
* kickback caps, 1.2 pf each, return to en_b so that no gate current flows once calibration ends
xka en_b pre_a en_b vss sg13_lv_nmos w=10u l=10u ng=2
xkb en_b pre_b en_b vss sg13_lv_nmos w=10u l=10u ng=2

* latch clock
xc1 strobe_b strobe cal_en vdd vss comparator_nand2
xc2 clk strobe_b vdd vss comparator_inv wn=2u wp=4u ; drives the latch tail and four resets

* strongarm latch
xlt ltail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switch, tail below 50 mV within 0.5 ns
xl1 xa pre_a ltail vss sg13_lv_nmos w=30u l=1u ng=6 ; 30 um^2 for 0.25 mV behind the preamp
xl2 xb pre_b ltail vss sg13_lv_nmos w=30u l=1u ng=6
xl3 out_a out_b xa vss sg13_lv_nmos w=8u l=1u ng=2 ; 8 um^2, the largest latch offset term
xl4 out_b out_a xb vss sg13_lv_nmos w=8u l=1u ng=2
xl5 out_a out_b vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; 2 um^2, below 0.1 mV at the input
xl6 out_b out_a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xr1 out_a clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; resets in about 1 ns
xr2 out_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr3 xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr4 xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output buffers
xba1 da out_a vdd vss comparator_inv wn=1u wp=2u ; keeps the hold latch state off the regenerating nodes
xbb1 db out_b vdd vss comparator_inv wn=1u wp=2u
xba2 sa_b da vdd vss comparator_inv
xbb2 sb_b db vdd vss comparator_inv

* hold and output
xs1 q sa_b qb vdd vss comparator_nand2
xs2 qb sb_b q vdd vss comparator_nand2
xo cmp qb vdd vss comparator_inv wn=1u wp=2u ; fan-out of a few gates
.ends comparator

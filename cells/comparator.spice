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

.subckt comparator_nor2 y a b vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends comparator_nor2

.subckt comparator irep iref cal_en strobe cmp vdd vss

* sensing loads
xla1 vdd la vss rppd w=7.5u l=7u b=0 ; 105 um^2 per load for 0.15 % sigma, 0.25 V at 500 uA
xla2 la irep vss rppd w=7.5u l=7u b=0 ; halves interleave as abba
xlb1 vdd lb vss rppd w=7.5u l=7u b=0
xlb2 lb nref vss rppd w=7.5u l=7u b=0

* iref steering
xsh iref shunt_on vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 10 mV drop at 500 uA at ss, short l keeps its leakage at 0.1 uA at ff_hot
xsp iref series_off nref vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; keeps the pin near 0.7 V at ss_cold
xsn iref series_on nref vss sg13_lv_nmos w=20u l=0.13u ng=4 ; carries the pin while vdd is too low for the pmos

* steering order
xd1 early cal_en vdd vss comparator_inv wn=0.3u wp=0.3u l=2u ; long pair, 2 to 5 ns of break delay
xd2 late early vdd vss comparator_inv wn=0.3u wp=0.3u l=2u
xg1 shunt_on cal_en late vdd vss comparator_nand2 wn=2u wp=2u ; fast edge into the 40 um shunt gate
xg2 series_off cal_en late vdd vss comparator_nor2
xg3 series_on series_off vdd vss comparator_inv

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
xmb1 pre_b nref tail vss sg13_lv_nmos w=30u l=2u ng=6
xmb2 pre_b nref tail vss sg13_lv_nmos w=30u l=2u ng=6
xra vdd pre_a vss rppd w=1u l=76u b=0 ; 20 kohm, 0.38 V drop for a gain of 8
xrb vdd pre_b vss rppd w=1u l=76u b=0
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

* wire loads
xw1 irep vss cparasitic c=5f
xw2 nref vss cparasitic c=5f
xw3 iref vss cparasitic c=5f
xw4 pre_a vss cparasitic c=3f
xw5 pre_b vss cparasitic c=3f
xw6 tail vss cparasitic c=2f
xw7 nbias vss cparasitic c=2f
xw8 xa vss cparasitic c=2f
xw9 xb vss cparasitic c=2f
xw10 out_a vss cparasitic c=2f
xw11 out_b vss cparasitic c=2f
xw12 clk vss cparasitic c=4f
xw13 shunt_on vss cparasitic c=3f
xw14 cmp vss cparasitic c=3f

.ends comparator

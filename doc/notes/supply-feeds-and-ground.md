# Supply feeds, decoupling and the ground of M1's source

Every RF bench now feeds the chip through benches/include/application.inc:
vdd_rf and vdd each through 1 nH and 0.1 ohm (a bond wire and its pad), the
core's ground vss through 0.1 nH, and M1's source return vss_ls through 0.1 nH
of its own. Both grounds go down to the exposed pad with several bonds each.
On the circuit of commit e15ba36 these feeds took S21 at ss_hot from 10.19 and
10.60 dB to 7.64 and 9.84 dB (2.44 and 5.2 GHz), because the 1 nH feed sat in
series with Ld and the common ground bond added to Ls.

## Decoupling of vdd_rf

The decoupling sits at the top of Ld in lna_core: 100 pF of bare cap_cmim and
50 pF of cap_cmim through 6.5 ohm of rppd. The feed's 1 nH rings with the
150 pF near 0.41 GHz, where its characteristic impedance is 2.6 ohm. Undamped,
the supply seen by the chip peaks at 67 ohm there. With the damped third the
peak is 12.2 ohm at 0.44 GHz, a Q of 4.0 from the half-power width. The bare
part keeps the supply's real part at 0.066 ohm at 2.44 GHz and 0.014 ohm at
5.2 GHz, so Ld keeps its Q in both bands. These figures come from the
impedance of the feed and the decoupling alone, computed with ideal elements.

A Q of 2 with damping alone would need several ohms of real part at the top
of Ld, which costs 2 to 4 dB of S21 at 2.44 GHz. The choice was made from K and
S21 together: K stays at 1.27 or more at every code, corner and cold
supply crossing (CI run of commit b2074a2) with the feed's resonance inside
the 0.1 to 12 GHz span. More bare capacitance also raises
S21 at 2.44 GHz, and 100 pF was taken for its area. At ss_bcs, 150 pF gives
13.92 dB and 50 pF 13.25 dB (`make tune TUNE_FLAGS="--no-search --at
xcdec=316.2u"`, and the same with `xcdec=182.6u`, at commit 3c747ca).

The cap_cmim area is about 66,600 um^2 bare and 33,300 um^2 damped
(1.5 fF/um^2), 0.1 mm^2 in all. vdd, which feeds the DAC and the logic cells,
has 20 pF bare and 20 pF through 10 ohm in haltrim_lna, 26,700 um^2.

## Ground

With one ground bond for the whole chip, the bond is common to the input loop
(through Cgs1 and Ls) and to the output's return, and it closes a feedback
path. In a run of the old core at ss_hot, code 47, with the feeds and the
decoupling in place, K fell to 0.80 at 11.8 GHz. M1's source therefore returns on a pin of its own,
vss_ls, and its bond is part of the degeneration: Ls is now 0.051 nH, plus
50 pH of source wiring and the 0.1 nH bond, 0.20 nH in all. Ls was sized
again with the feeds and the decoupling in place, not by subtracting the bond
from the old 0.164 nH.

The gate loop of M2 (L3, C3 and their 50 pH of wiring to vss) still closed
on the common ground, and with the split ground alone K was 0.76 at 11.8 GHz
at ff_cold, code 63 (50 pH of wiring at each of the three places). A resistor of 8.5 ohm (rppd) in series with L3 damps that
loop. It costs no gain in either band, since L3's boost at 5.2 GHz is small,
and it lets L3 stay at 0.085 nH with the wiring counted. The stability bench
runs with the gate loop's wiring at twice its estimate (100 pH), where K was
least in the tuning runs.

## Runs

The networks are tuned with `make tune`, which is now part of the project.
At every corner of the sign-off and every crossing it runs the trim search on
the whole circuit in its application circuit and reads the operating point at
the calibrated code and at code 63. It then takes the tunable elements out of
lna_core and holds each node that they share with the rest of the circuit at
its operating point with a voltage source. One AC sweep for each node, 0.1 to
12 GHz in 240 points, gives the admittance of everything else: transistors,
bias, feeds, pads, bonds and decoupling. The elements are stamped back in
Python, with the coil model's equations, cap_cmim at the corner's capacitance
per area and per edge read from ngspice with its 55 mohm, and rppd at the
resistance of copies measured at the corner. The nodes that only the
elements reach are eliminated, which leaves the two RF ports.

The tool prints S21 and S11 at the calibrated code and the least K at it and
at code 63, with the gate loop's wiring at twice its estimate as in the
stability bench, for each corner and the worst over all of them. It checks
S21 against the same run's whole circuit and against the sparam bench, within
0.1 dB, and then searches from the committed values, one element at a time,
for the best least S21 of the three S21 figures with S11 at the centres and K
held to their limits. The noise figure is not modelled. The elements and
their bounds are one table in the tool, keyed by the instance names of
lna_core, and an element with equal bounds is stamped but not moved.

The S-parameter analysis of ngspice 45 is not used for the rest, because its
time grows about tenfold for each port past eight (0.4 s with eight ports and
3.3 s with nine on a small test circuit, more than 20 s with ten), and the
rest has ten. Each source has 1 mohm in series, so that it does not short a
bond inductor at DC, and the tool takes it out again. The rppd's capacitance
to its bulk (about 1 fF for R3) is left out, and a coil's DC drop and the
calibrated code are those of the committed values.

At commit 3c747ca `make tune` took 4 min 50 s with two simulations at a time
(schematic core, extracted bias_dac, replica and comparator). At the committed
values the least S21 is 11.00 dB at 2.44 GHz and 10.04 dB over 5.15 to
5.35 GHz at ss_hot, and 10.25 dB at 5.2 GHz at ss_bcs. The worst S11 is
-12.90 and -10.79 dB at ss_bcs, and the least K is 1.69 at the calibrated
code (ss_cold) and 1.29 at code 63 (ss_cold at 1.32 V). The stamped S21
agrees with the sparam bench within 0.0002 dB at the five corners. The search
with S11 at most -10.6 dB and K at least 1.3, the margins that the tuning
kept (the note "Gain aims with the feeds: three attempts"), raises the least of the three
S21 figures by 0.01 dB (`make tune TUNE_FLAGS="--s11-max -10.6 --k-min 1.3"`).
With the plain limits of -10 dB and 1 it reaches 10.31 dB, with S11 at
-10.06 dB and K at 1.00, margins too thin to take.

The values were first tuned with a script outside the project that made the
same nodal solve. Its figures were checked on the project's benches at
commit 9ffbe62 with `signoff sim signoff/lna.toml sparam` and `stability`
(schematic core, extracted bias_dac, replica and comparator): S21 of
10.99 and 10.61 dB at ss_hot, 10.25 dB at 5.2 GHz at the crossing of ss with
bcs passives, and K of 1.48 at ff_cold (code 63, 100 pH of gate wiring).

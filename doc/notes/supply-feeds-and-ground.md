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
S21 at 2.44 GHz (150 pF gave 0.6 dB more than 50 pF at ss_bcs in the tuning
runs), and 100 pF was taken for its area.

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

The values were tuned with a nodal solve of the passive networks around the
four-port Y-parameters of the transistors and their bias, taken from ngspice at
each corner's calibrated code and at code 63. That tuning script is not part
of the project. The figures were then checked on the project's benches at
commit 9ffbe62 with `signoff sim signoff/lna.toml sparam` and `stability`
(schematic core, extracted bias_dac, replica and comparator): S21 of
10.99 and 10.61 dB at ss_hot, 10.25 dB at 5.2 GHz at the crossing of ss with
bcs passives, and K of 1.48 at ff_cold (code 63, 100 pH of gate wiring).

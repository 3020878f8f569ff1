# C3 that was no RF ground

S21 at 5.2 GHz had 0.29 dB of margin at ss_hot and fell to 9.65 dB at ff, 85 C
and 1.08 V. L3 added 0.37 dB at 5.2 GHz.

Cause: C3 was 2 pF. In series with L3 at M2's gate it left a capacitive branch
in both bands, so the factor 1/(1 - w^2 L3 Cgs2) was below 1, and the 0.37 dB
was L3 partly cancelling C3.

Fix: C3 is 30 pF of cap_cmim (1 ohm at 5.2 GHz). The input match, Ls, the
output tap and C5 were then tuned together by a coordinate search over the five
locked corners and ff at 85 C and 1.08 V, at the calibrated code of each corner
(a script and sparam deck outside the project, schematic). L3 was left free in
that search and settled at 0.183 nH. It was then raised to see how much more it
gives:

| L3 | Least S21 at 5.2 GHz, locked corners | Same, with the crossings | K at code 63, cal_en high |
|---|---|---|---|
| 0.16 nH | 10.64 dB (ss_hot) | 9.97 dB (ss_bcs) | least 2.97 over all 128 states (ff_hot), at every corner's own supply |
| 0.183 nH | 10.69 dB (ss_hot) | 10.03 dB (ss_bcs) | 1.95 (ss_cold, 1.2 V) |
| 0.21 nH | not run | not run | 0.70 (ss_cold, 1.2 V) |
| 0.25 nH | not run | 10.20 dB (ss_bcs) | -0.54 (ss_cold, 1.2 V) |
| 0.35 nH | 11.13 dB (ss_hot) | 10.47 dB (ss_bcs) | -1.90 (ss_cold, 1.2 V) |

The K column comes from the stability deck restricted to codes 56 to 63 at
1.2 V, a point inside the supply range. The gate branch and Cgs2 (about
0.68 pF, from the earlier L3 sweep) resonate near 15.5 GHz with 0.16 nH and near
14.4 GHz with 0.183 nH, so L3 is 0.16 nH, the largest value that keeps the
resonance at 15 GHz or above without damping. The sparam bench then prints an
L3 enhancement of 0.07 to 0.12 dB at 2.44 GHz and 0.30 to 0.40 dB at 5.2 GHz
over the five corners and the crossings in the CI run at commit 4d73159.

With L3 at 0.16 nH, a search that also took in the crossings of ss with bcs
passives and ff with wcs passives (crossing-ss-bcs.md) set Cin to 4.5 pF, Ls to
0.164 nH, Ld to 2.985 nH and the output tap to 0.44 pF, and a last step brought
L4 back to the coil bound of 5 nH with C4 and C5 rebalanced. In the CI run at
commit 4d73159 (sparam bench, extracted drawn blocks, schematic core) S21 at
5.2 GHz is 10.62 dB at ss_hot and 10.20 dB at ss with bcs passives, and S21 at
2.44 GHz 10.22 dB at ss_hot, against the aim of 11 dB at 5.2 GHz.
What limits it is the detuning of both matches by the 10 percent cap corners
together with the slow devices' lower gain at 85 C. A 20 percent higher
reference current (600 uA) added 0.1 dB at ss_hot and 0.4 to 0.6 dB at the ff
corners, and was not taken, because it moves the codes towards the upper rail
at the slow corners.

The searches of this note and its table's S21 figures came from a script
outside the project, on the core of that time with one ground bond. The same
nodal solve and search is now `make tune` (the note "Supply feeds, decoupling
and the ground of M1's source", section Runs). It runs on the current core,
with the split ground, L3 at 0.085 nH with R3, and C3 at 72 pF, so it repeats
the trend and not these figures. On that core at commit 3c747ca (schematic
core, drawn blocks extracted), L3 at
0.16 nH raises S21 at 5.2 GHz at ss_bcs from 10.25 to 10.43 dB and takes the
least K at code 63 from 1.29 to 0.62 (ss_cold at 1.32 V, gate wiring at twice
its estimate), from `make tune TUNE_FLAGS="--no-search --at xl3=0.16n"`.

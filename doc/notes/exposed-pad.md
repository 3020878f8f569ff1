# The exposed pad and the gate loop

The application circuit now lands the vss and vss_ls down bonds (0.1 nH
each) on one exposed pad, which reaches the board through 20 pH of vias, and
the two groups of bonds couple with k = 0.3. Seen from the two ground pins
the package is a T network: 70 pH of each pin's own and 50 pH shared. The
shared part sits in the input loop (through Cgs1 and Ls) and in the output's
return alike.

## Failure

With the package added and the core unchanged, the stability bench at
ff_cold gave a least K of 0.70 at 10 GHz, code 63, and a least mu of 0.987
(`signoff sim signoff/lna.toml stability --corner ff_cold` on commit 5c6a201
with the package added, schematic core, extracted bias_dac, replica and
comparator, gate-loop wiring at 100 pH). The
sparam bench at ss_hot gave 10.93 and 10.42 dB at the centres and 9.82 dB
over 5.15 to 5.35 GHz, below the project's own 10 dB row.

## Cause

Cgs2 and the inductance of M2's gate loop (L3, the 100 pH of wiring, the vss
bond and the shared 50 pH) resonate near 10 GHz. Close to that resonance the
cascode's input resistance turns negative, and the shared inductance feeds
the output current back into the input loop. R3 alone had damped the loop
while the pad was ideal.

## Fix

A series RC at M2's gate to vss (31 ohm rppd, 0.59 pF cap_cmim, 50 pH of
wiring) damps the ring. At 10 GHz the capacitor is 27 ohm, so the branch is
resistive there, and at 5.2 GHz it is twice that and takes little of the
signal. R3 stays at 8.5 ohm, which also keeps K above 1 in the package
stress below. The input, output and gate networks were then tuned again
with `make tune TUNE_FLAGS="--s11-max -10.5 --k-min 1.2"`, which took Ls
to 0.037 nH (the package adds 120 pH to the source loop), Lg to 3.552 nH,
L1 to 2.581 nH, L3 to 0.098 nH, C3 to 101 pF, Ld to 2.467 nH and C5 to
101 fF, and the series RC to the values above.

Other fixes were tried in hand-edited copies of the stability and sparam
decks at ff_cold, ss_cold at 1.32 V, ss_hot and ss with bcs passives, and
dropped:

| Change | Least K | Least S21 over 5.15 to 5.35 GHz at ss_hot |
|---|---|---|
| R3 at 15 ohm | 1.14 (ss_cold at 1.32 V, 8.9 GHz) | 9.62 dB |
| R3 at 40 ohm | 0.83 (ff_cold, 1.9 GHz) | not run |
| gate loop returned to vss_ls | 0.55 (ff_cold, 10.6 GHz) | not run |
| series RC from M2's gate to its source | 1.49 | 7.47 dB |
| series RC at M2's gate to vss, 30 ohm and 1 pF, networks as before | 1.33 | 9.71 dB |

A larger R3 trades the 10 GHz ring for a lower K near 1.7 GHz, and an RC
across Cgs2 shunts M2's input in both bands.

## Results

`make tune TUNE_FLAGS=--no-search` at commit 865b635 (schematic core,
extracted bias_dac with RB's bypass, replica and comparator) gives a least
S21 of 11.02 dB at 2.44 GHz (ss_hot), 10.19 dB at 5.2 GHz (ss with bcs
passives) and 10.03 dB over 5.15 to 5.35 GHz (ss_hot), S11 at the centres of
-10.50 dB or less (ss with bcs passives), and a least K of 1.29 at code 63
with the gate-loop wiring at twice its estimate (ss_cold at 1.32 V). Its S21
agrees with the sparam bench within 0.0003 dB. The search from these values
with S11 held to -10.5 dB and K to 1.25 gains 0.08 dB over the upper band
only by giving up 0.9 dB at 2.44 GHz, so the committed values stand. K and mu
The CI run of commit a80e5cd gives the least K over every code, the search's
states with RB bypassed included, as 1.32 (ff_cold, code 63 with the half cell
on, 1.6 GHz) over the five corners and 1.29 at ss_cold at 1.32 V, with mu at
1.00001 or more. NF rose to 4.31 dB at 2.44 GHz at ss_hot (4.10 dB before),
within the specification's 5 dB.

## Package stress

The stress case puts 40 pH between the pad and the board and k = 0.5 between
the bonds (90 pH shared), with the gate-loop wiring back at its 50 pH
estimate, one stress at a time. The stability bench runs it after the main
sweep on every eighth code and code 63, both with the half cell on and with
the replica on, at every corner it runs, and prints its least K as
`k_stress_min`. In the CI run of commit a80e5cd it is 1.011 at ff_cold (code
63 with the half cell on, 1.6 GHz), 1.02 and 1.03 at ss_cold at 1.32 V and
ff_cold at 1.2 V, 1.08 at ss_cold at 1.2 V and 1.11 or more at the other four
corners. It holds, so it is a row of the project's own in both
configurations.

# Gain aims with the feeds: three attempts

The aims for the core with the application circuit are S21 of at least 11 dB
at 2.44 and 5.2 GHz and at least 10 dB over 2.400 to 2.4835 GHz and 5.15 to
5.35 GHz, at every corner and crossing. The specification's rows (10 dB at
the centres) hold. The aims do not, and the weak corners are ss_hot and the
crossing of ss with bcs passives, where the transistors have the least gain at
5.2 GHz. Each attempt below kept S11 at the centres within -10.6 dB and K above
1.3 with the gate loop's wiring at twice its estimate.

## Attempt 1: passive networks tuned for the worst corner

Every coil and capacitor of the input, output and gate networks and Ls were
tuned together against the least S21 over the eight corners and crossings, in
the nodal tuning runs described in the note on supply feeds. The least S21 at
5.2 GHz reached 10.08 dB at ss_bcs, and 10.09 dB when the tuning weighted
the specification's rows alone. Near that point the input match limits the
gain: a smaller Ls gives more S21 at 5.2 GHz only with S11 above -10.6 dB.

## Attempt 2: the lower band centred on 2.44 GHz at tt

With the lower resonance held at 2.42 to 2.46 GHz at tt, S21 at 2.44 GHz at
ss_hot rose to 11.45 dB and its spread over the corners fell to 4.2 dB, but
S21 at 5.2 GHz at ss_bcs fell to 9.88 dB, below the specification's 10 dB.
The attempt was dropped. The committed network peaks at 2.38 GHz at tt in the
tuning runs.

## Attempt 3: current, M2 and L3

- M1's current 17 percent higher (iref at 600 uA in a tuning run) gave 0.1 dB
  more at 5.2 GHz at ss_bcs, because M1's drain voltage falls with the larger
  VGS2 at 1.08 V.
- M2 with 40, 48, 80 or 96 fingers in place of 64 lost 0.04 to 1.3 dB at
  5.2 GHz at ss_bcs.
- L3 up to 0.3 nH with 3 to 10 ohm of damping gave at most 0.6 dB more, with
  K below 1 at ff_cold, code 63.
- VG2 at 0.98 of vdd in place of 0.95 gave M1 more drain voltage and 0.22 dB
  more at 5.2 GHz at ss_bcs. This change was kept.

## Best figures

From `signoff sim signoff/lna.toml sparam` and `signoff sim
signoff/crossings.toml sparam` at commit 9ffbe62 (schematic core, extracted
bias_dac, replica and comparator):

| Figure | Aim | Best worst case | Where |
|---|---|---|---|
| S21 at 2.44 GHz | 11 dB | 10.99 dB | ss_hot |
| S21 at 5.2 GHz | 11 dB | 10.25 dB | ss_bcs |
| least S21, 2.400 to 2.4835 GHz | 10 dB | 9.13 dB | ss_hot |
| least S21, 5.15 to 5.35 GHz | 10 dB | 10.03 dB | ss_hot |

The upper band's aim is met and is kept as a row of the project's own. The
other three stay on the pending list with these figures.

## With the exposed pad

The exposed pad's shared 50 pH took the least S21 over 5.15 to 5.35 GHz at
ss_hot to 9.82 dB, and the series RC that damps M2's gate loop costs about
0.1 dB more at 5.2 GHz. The networks were tuned again with `make tune` (design
note "The exposed pad and the gate loop"), holding S11 at the centres within
-10.5 dB and K above 1.2. In the CI run of commit a80e5cd (schematic core,
extracted blocks, RB's bypass in bias_dac) the least S21 at 2.44 GHz is
11.02 dB (ss_hot), which meets the aim, and at 5.2 GHz 10.19 dB (ss with bcs
passives) and 10.56 dB over the five corners (ss_hot). The least S21 over
5.15 to 5.35 GHz is 10.03 dB (ss_hot) and over 2.400 to 2.4835 GHz 9.12 dB
(ss_hot), and S21 at 2.44 GHz spreads 5.38 dB over the corners and crossings.
The search from these values gains 0.08 dB over the upper band only by giving
up 0.9 dB at 2.44 GHz.


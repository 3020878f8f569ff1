# haltrim-lna datasheet

haltrim-lna is a concurrent dual-band low-noise amplifier for 2.4 GHz and
5.2 GHz WLAN receivers on IHP SG13G2, built from sg13_lv devices on one 1.2 V
supply. The core is an inductively degenerated cascode. Its common-gate device
M2 has a coil L3 in its gate, which raises M2's effective transconductance by
1/(1 - w^2 L3 Cgs2). Dual-band input and output networks match both bands at
once, and each places a notch between them. At power-up a 6-bit successive
approximation loop sets the drain current of the input device M1 to 16 times
the reference current (8 mA for 500 uA), so that the gain holds over process,
supply and temperature. The loop's logic, cal_fsm, is a synthesisable
SystemVerilog block that is placed and routed with the kit's standard cells.

Every figure in this datasheet comes from the CI run named under Verification,
unless its table names another run. Each table states its view: the
schematic core with the extracted bias_dac, replica and comparator (called
"transistors" below), the Verilog-A model, or the routed logic block.

## Pins

The IP has two parts: the analog top level haltrim_lna and the logic block
cal_fsm, which is placed and routed on its own and connected through the
pins below.

| Pin | Block | Direction | Level | Function |
|---|---|---|---|---|
| vdd_rf | haltrim_lna | supply | 1.08 to 1.32 V | LNA core only, so that its current is M1's |
| vdd | haltrim_lna | supply | same as vdd_rf | bias, replica, comparator and the kit's logic cells |
| vss | haltrim_lna | ground | 0 V | substrate and return of everything but M1's source |
| vss_ls | haltrim_lna | ground | 0 V | M1's source return through Ls, bonded on its own |
| rfin | haltrim_lna | input | 50 ohm, AC coupled | RF input |
| rfout | haltrim_lna | output | 50 ohm, AC coupled | RF output |
| iref | haltrim_lna | input | 500 uA sink, compliance down to 0.25 V | reference, always on |
| code5 to code0, half, cal_en, strobe | haltrim_lna | input | CMOS, 0 and vdd | from cal_fsm |
| cmp | haltrim_lna | output | CMOS | high when the replica current exceeds iref |
| clk | cal_fsm | input | CMOS, 10 MHz | calibration clock |
| rst_n | cal_fsm | input | CMOS, asynchronous | low holds the reset code, and its rising edge starts a calibration |
| cmp | cal_fsm | input | CMOS | from haltrim_lna |
| code[5:0], half, cal_en, strobe | cal_fsm | output | CMOS | to haltrim_lna |
| done | cal_fsm | output | CMOS | high once the calibration has ended |

## Application circuit

The amplifier is specified in the circuit below, which every RF bench
includes (benches/include/application.inc). Each supply pin is fed through
1 nH and 0.1 ohm, a bond wire and its pad. The two grounds go down to the
exposed pad through several bonds each, 0.1 nH for each group. M1's source
returns on vss_ls, so that the bond of the output network, the decoupling and
the logic stays out of the input loop, and that bond is part of the
degeneration. The ports are referred to the RF pads, each with 80 fF of pad
and ESD load.

```
 vdd_rf source --[0.1 ohm]--[1 nH]--o vdd_rf          vdd source --[0.1 ohm]--[1 nH]--o vdd
                                    |                                                 |
                           100 pF || 50 pF + 6.5 ohm                      20 pF || 20 pF + 10 ohm
                           (on chip, at the top of Ld)                    (on chip)
                                    |                                                 |
 exposed pad --[0.1 nH]-------------o vss ---------------------------------------------+
 exposed pad --[0.1 nH]-------------o vss_ls (M1's source, through Ls and 50 pH of wiring)

 50 ohm source --o rfin (80 fF pad)              rfout (80 fF pad) o-- 50 ohm load
```

The on-chip decoupling of vdd_rf rings with the 1 nH feed near 0.44 GHz with
a Q of about 4. Its bare part keeps the supply's real part at the top of Ld
below 0.07 ohm in both bands. The cap_cmim area of the decoupling is about
0.1 mm^2 for vdd_rf and 0.027 mm^2 for vdd.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd and vdd_rf together | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current into iref | | 500 | | uA |
| Clock | | 10 | | MHz |
| Source and load impedance | | 50 | | ohm |

The benches feed iref from a cascoded kit NMOS mirror with 1 Mohm from the
pin to ground, which holds its current within about 2 percent from 0.25 V up.
The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
85 C), ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 85 C). The ss corners use
the kit's wcs passives and the ff corners its bcs passives.

## Electrical characteristics

The figures below come from the transistors (the schematic core, coils and VG2
divider, with bias_dac, replica and comparator from their capacitance-only
extractions) after calibration. S21, S11, S22 and NF are taken at the code of
the trim search in each bench, and the gain with two concurrent tones, the
current error and the power at the code that cal_fsm reaches in the
whole-circuit run.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | at least 10 | 15.14 | 12.25 | 10.22 | 18.64 | 16.64 |
| S21 at 5.2 GHz (dB) | at least 10 | 12.50 | 12.58 | 10.62 | 13.31 | 11.51 |
| S11 at 2.44 GHz (dB) | at most -10 | -22.7 | -19.7 | -23.4 | -16.1 | -14.3 |
| S11 at 5.2 GHz (dB) | at most -10 | -13.5 | -12.1 | -11.5 | -13.4 | -12.3 |
| S22 at 2.44 GHz (dB) | none | -4.2 | -2.4 | -2.4 | -8.2 | -7.8 |
| S22 at 5.2 GHz (dB) | none | -11.3 | -7.9 | -8.5 | -14.3 | -16.0 |
| NF at 2.44 GHz (dB) | at most 5.0 | 2.76 | 2.64 | 3.78 | 1.98 | 2.93 |
| NF at 5.2 GHz (dB) | at most 5.0 (stretch 4.0) | 2.80 | 2.31 | 3.58 | 2.26 | 3.44 |
| Calibrated gain, two concurrent tones, 2.44 GHz (dB) | at least 10, lesser band | 15.01 | 12.12 | 10.10 | 18.55 | 16.55 |
| Calibrated gain, two concurrent tones, 5.2 GHz (dB) | at least 10, lesser band | 12.38 | 12.44 | 10.49 | 13.25 | 11.47 |
| Notch rejection, tone at 3.52 GHz (dB) | none | 28.8 | 21.3 | 21.3 | 33.9 | 34.0 |
| Least S21, 2.400 to 2.4835 GHz (dB) | none | 13.82 | 10.59 | 8.60 | 17.86 | 15.86 |
| Least S21, 5.15 to 5.35 GHz (dB) | none | 12.16 | 12.02 | 10.07 | 13.18 | 11.39 |
| Supply power after calibration (mW) | at most 16 at tt | 11.02 | 9.72 | 9.89 | 12.18 | 12.46 |

The NF is an estimate from .noise at the calibrated operating point, referred
to T0 = 290 K. ngspice has no periodic noise analysis, and the clocked parts are
off after calibration. The noise figure at 5.2 GHz meets the stretch aim of
4.0 dB at every corner.

![S-parameters at the five corners](plot_sparams.png)

![Noise figure at the five corners](plot_nf.png)

IIP3 near 2.44 GHz, from two tones at 2.42 and 2.46 GHz at -30 dBm each, is
-4.5 dBm at tt in the CI run, against a stretch aim of -10 dBm. The other
corners are not run in CI. `make linearity-corners`, run at commit 31c8148,
wrote the table of all five in doc/linearity.rst. Its worst corner is ff_cold at -10.7 dBm,
below the stretch aim. At tt and at both ff corners the intercept from
-25 dBm tones is 2.7 to 4.2 dB lower than from -30 dBm tones, so the IM3 slope
is near 4 rather than 3 there, and the intercept depends on the level at
which it is taken. The -30 dBm figure is the higher of the two.

`make touchstone` writes the two-port at the calibrated code of each corner
into build/touchstone/haltrim_lna_CORNER.s2p (0.1 to 12 GHz, 50 ohm, the pad
loads included) for system simulation.

## Calibration

At power-up rst_n is held low while the supplies and the reference settle.
cal_fsm then holds code = 100000, half = 0 and cal_en = 1, so the replica and
the comparator are on. rst_n is synchronised in two flops. For each of the six
bits, from bit 5 down, the trial bit is set on one clock edge and VB and VG1
settle for four cycles (WAIT = 3 in the RTL). strobe is then high for one
cycle, and on the next edge the FSM samples cmp and clears the bit if the
replica current exceeded iref. A bit takes five cycles. After
bit 0 the FSM sets half = 1 and cal_en = 0, which adds the half-LSB cell and
switches the replica and comparator off, and raises done. done rises on the
34th rising clock edge after rst_n rises (3.4 us at 10 MHz).

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Clock cycles from reset release to a settled current | at most 40 | 34 | 34 | 34 | 34 | 34 |
| Final code | 3 or more from either rail | 30 | 48 | 47 | 19 | 18 |
| M1 current error after calibration (%) | at most 8 | 0.08 | 1.59 | 0.15 | 0.15 | 1.44 |
| M1 current error at the reset code (%) | printed | 0.51 | 10.36 | 8.34 | 7.53 | 9.43 |
| Comparator trip point against the iref pin's current (%) | within 2 (own row) | -0.33 | -1.87 | -1.07 | 0.27 | 0.76 |
| Least iref pin voltage over the whole run, ramp included (V) | at least -0.1 | 0 | 0 | 0 | 0 | 0 |

Ten fixed-seed mismatch samples of the whole circuit at tt, with cal_fsm in
d_cosim, all settle in 34 cycles:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Final code | 35 | 31 | 21 | 25 | 19 | 30 | 29 | 36 | 28 | 34 |
| Error after calibration (%) | 1.41 | 0.26 | 3.66 | 0.19 | 2.42 | 0.21 | 0.58 | 1.40 | 1.59 | 0.13 |
| Error at the reset code (%) | 0.75 | 0.40 | 2.00 | 3.63 | 4.31 | 0.38 | 0.55 | 1.28 | 3.24 | 1.49 |

The worst error after calibration is 3.66 percent against a limit of 8.

![Calibration at tt, ss_cold and ff_hot](plot_calibration.png)

## Stability over every code

The stability bench sweeps all 128 DAC states at every corner: the 64 states
with the half cell off and cal_en high, as the search visits them, and the 64
with the half cell on and cal_en low, as they stay after calibration.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Least Rollett K, 0.1 to 12 GHz | above 1 | 3.37 | 3.20 | 3.73 | 3.34 | 3.00 |
| Least K, 0.1 to 20 GHz | none | 3.37 | 2.23 | 3.73 | 3.06 | 3.00 |
| Least mu, 0.1 to 20 GHz | above 1 (own row) | 1.000024 | 1.000029 | 1.000029 | 1.000019 | 1.000019 |
| Least conductance at M2's source where its susceptance crosses zero, to 40 GHz (mS) | above 0 (own row) | 46.7 | 47.7 | 48.1 | 45.2 | 42.9 |

The least K falls at code 63 at every corner. The least mu lies at 0.1 GHz,
where the output port is almost fully reflected (|S22| about 0.99998), and
does not change with the code. The cascode's source conductance stays positive
at every resonance, so L3 never turns M2's input resistance negative.

![K and mu over every code](plot_stability.png)

## L3 enhancement

The gain that L3 adds is printed as S21 less S21 with L3 shorted by a milliohm
across it, at the same operating point.

| Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2.44 GHz (dB) | 0.10 | 0.09 | 0.08 | 0.12 | 0.09 |
| 5.2 GHz (dB) | 0.35 | 0.40 | 0.35 | 0.37 | 0.30 |

L3 is 0.16 nH, which puts its resonance with Cgs2 near 15.5 GHz. A larger L3
gave more gain at 5.2 GHz but took K below 1 at code 63 with cal_en high
(doc/notes/c3-rf-ground.md).

## Drift after calibration

The drift bench calibrates at the corner's own supply and temperature, freezes
the code, and moves to 1.08 and 1.32 V at -40 and 85 C.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Least S21 at either band (dB) | at least 10 (own row) | 10.96 | 10.23 | 10.22 | 10.75 | 10.73 |
| Largest change of M1's current (%) | printed | 7.2 | 14.8 | 12.1 | 9.3 | 11.9 |

A system that must hold the gain over a supply or temperature change should
calibrate again, because the DAC cells' VSD and M1's VDS follow the supply.

## Crossings

Three crossings of the process, supply, temperature and passive ranges that
the five corners leave out are run as corners of their own with the short
benches: ss at 1.08 V and 85 C with bcs passives, ff at 1.32 V and 85 C with
wcs passives, and ff at 1.08 V and 85 C. Every row is met there. The least S21
is 10.20 dB at 5.2 GHz (ss with bcs passives), the greatest S11 is -11.6 dB and
the greatest NF 3.85 dB. doc/crossings.rst holds the table.

## Model

The Verilog-A model (model/haltrim_lna.va, compiled by OpenVAF) is a two-port
with an input impedance of 50 (1 + S11)/(1 - S11), a transconductance
2 S21/(50 (1 + S11)) into a 50 ohm output, and an input noise source of
4 k T0 50 (F - 1). Its parameters come from a table of the transistor-level
circuit at the codes around the calibrated one, which the model bench makes at
the same corner in its own run. One instance is used for each band, and its
figures are exact at that band's centre. The model's code is the one that an
ideal search reaches, the code whose current with the half cell on lies nearest
16 times the iref pin's current. The row compares the model's S21 at that code
with the transistors' S21 at the code of their own trim search.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Transistors' code / model's code | none | 31 / 30 | 48 / 51 | 47 / 47 | 19 / 19 | 18 / 16 |
| Model S21 at 2.44 GHz (dB) | none | 15.12 | 12.28 | 10.22 | 18.64 | 16.60 |
| Model S21 at 5.2 GHz (dB) | none | 12.50 | 12.62 | 10.63 | 13.33 | 11.49 |
| S21 difference at 2.44 GHz (dB) | at most 1 | 0.015 | 0.023 | 0.000 | 0.000 | 0.039 |
| S21 difference at 5.2 GHz (dB) | at most 1 | 0.016 | 0.028 | 0.000 | 0.000 | 0.040 |
| Model NF at 2.44 / 5.2 GHz (dB) | none | 2.77 / 2.80 | 2.64 / 2.31 | 3.78 / 3.58 | 1.98 / 2.26 | 2.93 / 3.45 |

Because the model and the transistors are read in the same state, they differ
only through the code, and S21 moves by 0.5 to 1.2 dB over the whole DAC range.
The difference is therefore a check of the calibration against an ideal search
more than of the model's form (doc/notes/model-row-reach.md).

`make model-yield` runs the model over 1000 fixed-seed mismatch draws at every
corner, with tables of every code from the model bench. Each draw perturbs the
replica, the diode replica, M1, every DAC cell, the reference diode, its copy
and the comparator's offset by the kit's sigmas, and an ideal search finds its
code. doc/model_yield.rst records the results.

The run was made with the circuits, benches and model of commit 31c8148 (the
every-code tables come from transistors, the draws from the model).

| Corner | Codes reached | Draws at a rail | Current error, sd and worst (%) | Least S21 (dB) | Yield against 10 dB |
|---|---|---|---|---|---|
| tt | 16 to 43 | 0 | 1.64, 5.27 | 12.33 | 100 % |
| ss_cold | 34 to 63 | 14 | 1.73, 5.58 | 12.18 | 100 % |
| ss_hot | 33 to 60 | 0 | 1.38, 4.52 | 10.17 | 100 % |
| ff_cold | 3 to 32 | 0 | 1.91, 6.23 | 13.10 | 100 % |
| ff_hot | 3 to 26 | 0 | 1.52, 4.86 | 11.31 | 100 % |

The ten mismatch samples of the calibration bench spread wider (5.7 codes
standard deviation at tt) than the kit's sigmas give (4.1). With every random
term scaled up by that ratio, the yield stays at 100 percent at every corner
and the least S21 is 10.15 dB (ss_hot), but 69 draws at ss_cold run the DAC to
code 63 and the worst current error reaches 8.71 percent at ff_cold, above the
8 percent of the current row. The DAC's range at ss_cold is the first margin
that mismatch uses up.

## Logic block

cal_fsm is synthesised and placed and routed by the kit's stock OpenROAD flow
(flow/run.sh), then timed with the flow's extracted parasitics at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time,
with a 5 percent derate.

| Parameter | Limit | Value |
|---|---|---|
| Cells after synthesis | none | 85 (21 flip-flops) |
| Die | none | 108.7 um by 108.7 um, 1798 um2 of cells (34 percent) |
| Setup slack, slow corner (ns) | at least 0 | 4.299 |
| Hold slack, slow corner (ns) | at least 0 | 0.338 |
| Setup slack, fast corner (ns) | at least 0 | 4.708 |
| Hold slack, fast corner (ns) | at least 0 | 0.114 |
| Detailed-route, antenna and KLayout rule violations | 0 | 0 |
| Logic testbench failures | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |

The worst setup path is the 5 ns bound on rst_n, which has no clock relation
to clk. On clk itself the least setup slack is 48.8 ns at the slow corner.
The KLayout count leaves out the kit deck's chip-level density and coverage
rules, which are left to the chip and its fill. The flow's own LVS target does not run as installed, so the routed block
has no LVS.

The logic testbench (tb/, Icarus) drives cal_fsm with a behavioural DAC,
replica and comparator over 298 targets from below code 0 to above code 63,
asserts reset at eleven points of a search and once after done, and counts any
X or Z on an output from the first clock edge after reset. It ran 310
calibrations, the longest 34 cycles from reset release to done.

![cal_fsm, routed](layout_cal_fsm.png)

## Drawn blocks

bias_dac, replica and comparator are drawn in common-centroid form with
dummies, pass the kit's DRC deck and LVS, and are extracted with wiring
capacitance. Each has one row simulated on its extraction at tt, ss_cold and
ff_hot.

| Block | Area (um2) | Wiring (fF) | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| bias_dac | 7684 | 774 | largest step between adjacent codes (mean steps) | at most 1.5 | 1.006 | 1.011 | 1.003 |
| replica | 279 | 37 | replica current against a sixteenth of M1's (%) | at most 1.5 | 0.47 | 0.49 | 0.50 |
| comparator | 10985 | 617 | trip point against the iref pin's current (%) | within 2 | -0.33 | -1.87 | 0.76 |

![bias_dac](layout_bias_dac.png)
![replica](layout_replica.png)
![comparator](layout_comparator.png)

## Not met and not built

| Item | Figure | Aim | Reason |
|---|---|---|---|
| S21 at 5.2 GHz over the corners, crossings and drift points | 10.20 dB (ss with bcs passives) | 11 dB, the plan's aim | L3 is held at 0.16 nH for stability, and L4 is at the coil model's 5 nH bound |
| Least S21 over 2.400 to 2.4835 GHz | 8.60 dB (ss_hot), 9.93 dB (ff with wcs passives) | none in the specification, which sets 10 dB at the band centre | S21 slopes by up to 1.6 dB across the lower band at ss_hot, where the centre has 0.22 dB of margin |
| IIP3 at ff_cold | -10.7 dBm | -10 dBm stretch, set at tt only | not run in CI; recorded by `make linearity-corners` |
| CI's wall time | 40 minutes on 8 cores | 30 minutes | see Verification |
| M1 current error over 1000 model draws with the sigmas scaled to the mismatch run | worst 8.71 % (ff_cold) | 8 %, the limit of the mismatch run's 10 samples (met at 3.66 %) | not analysed further; one ff_cold draw reaches code 0, where the error is no longer trimmed |

The core is not drawn. Its coils are the lumped Q = 10 model, since the kit has
no inductor model for ngspice, and its wiring is estimated. The comparator's
trip point at ss_cold is 0.13 percentage points inside its bound.

## Verification

Every figure above, unless a table names another run, comes from one
`bash .ci/run` on a clean clone of commit 31c8148 with the shared lock beside
it and an empty HOME. It exited 0 after 2403 s (40 minutes) on the 8 cores of
the development machine, with the five configurations running side by side,
and 392 tests passed. Each configuration ended SIGNOFF PASS:

| Configuration | Contents | Verdict |
|---|---|---|
| signoff/lna.toml | every specification row at the five corners, the ten mismatch samples, the model, the logic testbench and flow, three planted faults | SIGNOFF PASS |
| signoff/crossings.toml | the short benches at the three crossings | SIGNOFF PASS |
| signoff/bias_dac.toml | DRC, LVS, extraction and the DAC step row | SIGNOFF PASS |
| signoff/replica.toml | DRC, LVS, extraction, the ratio row and one planted fault | SIGNOFF PASS |
| signoff/comparator.toml | DRC, LVS, extraction and the trip point row | SIGNOFF PASS |

The planted faults are patches that signoff applies to a copy of the project.
Each was caught by the check it names:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/ls_decimal.patch | Ls entered as 1.64 nH instead of 0.164 nH | s21_5g2 row, 4.44 dB at ff_hot, all five corners below 10 dB |
| tests/faults/m1_length.patch | M1's fingers drawn at 0.13 um instead of 0.25 um | model_s21_2g44 row, 1.65 dB at ff_cold, two corners above 1 dB |
| tests/faults/fsm_sense.patch | the trial bit cleared when cmp is low instead of high | logic_failures row, 310 failures |
| tests/faults/replica_pattern.patch | the replica's finger pattern typed abbaabab instead of abbaabba | LVS of the replica |

Run times in the same CI run, each run on one thread, wall time from its
folder's creation to its last output:

| Bench | Runs | Time a run |
|---|---|---|
| function | 5 corners | 795 to 945 s |
| linearity | tt | 710 s |
| stability | 5 corners | 460 to 558 s |
| calibration | 10 mismatch samples | 329 to 407 s |
| comparator_offset | 5 corners | 118 to 123 s |
| sparam | 5 corners | 71 to 102 s |
| flow | once, 2 threads | 96 s |
| noise | 5 corners | 43 to 86 s |
| model | 5 corners | 48 to 68 s |
| drift | 5 corners | 38 to 56 s |
| logic | once | under 5 s |

CI took 40 minutes against the aim of 30. Three things set that time. With
eight simulations at once, a run takes about twice as long as alone (the
stability run at tt took 214 s under `signoff sim` on a lightly loaded machine
and 460 s in CI).
signoff starts the benches in the order of the locked rows, so the single
linearity run starts 25 minutes in and ends last. The extracted bias_dac and
comparator have a device for every finger (735 MOS), which sets the time of
every step of the transient runs. The stability sweep took 766 to 1017 s a run in
the CI run of commit 4d73159. Taking M2's source impedance from a third port of
the same sweep, and setting the code with alter in place of a reparse, cut one
state from about 6.7 s to 1.9 s.

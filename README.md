# haltrim-lna

haltrim-lna is a concurrent dual-band low-noise amplifier for 2.4 GHz and
5.2 GHz WLAN on IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. The
core is an inductively degenerated cascode whose common-gate device M2 has a
coil L3 in its gate, which raises its effective transconductance by
1/(1 - w^2 L3 Cgs2). Dual-band input and output networks match both bands at
once and place a notch between them. At power-up a 6-bit successive
approximation loop sets the drain current of the input device M1 to 16 times a
reference current (8 mA for 500 uA), so that the gain holds over process,
supply and temperature.

Only `SIGNOFF PASS`, the last line of the project's sign-off, means signed off
(see Sign-off below).

## Block diagram

```
 rfin -> input network (dual band, notch) -> M1 gate (VG1)    bias_dac: PMOS cells mirroring the reference diode,
                                              M1 -- Ls -- vss            base + 6 binary + half-LSB cells,
                                              M2 (gate: L3, C3, R2)      diode replica of M1 (1:16), CD, RB
 rfout <- output network (dual band, notch) <- M2 drain       cascode_bias: rppd divider -> VG2

 iref (500 uA sink) -> comparator: PMOS reference diode, always on -> gate of every DAC cell
 VG1, VG2 -> replica (1:16 of M1 and M2, enable switch) -> irep <- PMOS copy of iref (comparator)
              comparator: 1 kohm from irep to a 0.75 vdd level, NMOS preamp, StrongARM latch, SR latch -> cmp
 cal_fsm (SystemVerilog SAR, 10 MHz) -> code[5:0], half, cal_en, strobe -> kit buffers -> bias_dac, replica, comparator
```

## Results at the typical corner

Every figure below comes from one `bash .ci/run` on a clean clone of this
repository at commit 4d73159 with the shared lock beside it, from the runs at tt
(1.2 V, 27 C) of `signoff run signoff/lna.toml`. The core, the coils, the VG2
divider and the kit's logic cells are schematic (transistors, the kit's rppd,
rhigh, rsil and cap_cmim devices, estimated wire loads and the lumped Q = 10
coil model); bias_dac, replica and comparator are simulated from their
capacitance-only extractions (see Drawn blocks). No figure comes from a model.

| Figure | Specification | tt | Bench |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 15.14 dB | sparam |
| S21 at 5.2 GHz | at least 10 dB | 12.50 dB | sparam |
| S11 at 2.44 GHz | at most -10 dB | -22.7 dB | sparam |
| S11 at 5.2 GHz | at most -10 dB | -13.5 dB | sparam |
| S22 at 2.44 and 5.2 GHz | none | -4.2 and -11.3 dB | sparam |
| L3 enhancement (S21 less S21 with L3 shorted) at 2.44 and 5.2 GHz | printed | 0.10 and 0.35 dB | sparam |
| NF at 2.44 GHz | at most 5.0 dB | 2.76 dB | noise |
| NF at 5.2 GHz | at most 5.0 dB (stretch 4.0 dB) | 2.80 dB | noise |
| least Rollett K, 0.1 to 12 GHz, all 128 DAC states | above 1 | 3.37 (code 63, half-LSB on, 1.6 GHz) | stability |
| least mu, 0.1 to 20 GHz, all 128 DAC states | above 1 (own row) | 1.000024 | stability |
| least conductance at M2's source at a resonance, to 40 GHz | above 0 (own row) | 46.7 mS | stability |
| calibrated gain, lesser band, two concurrent tones | at least 10 dB | 12.38 dB (15.01 dB at 2.44 GHz) | function |
| M1 current error after calibration | at most 8 % | 0.08 % | function |
| M1 current error at the reset code, before calibration | printed | 0.51 % | function |
| clock cycles from reset release to settled current | at most 40 | 34 | function |
| power after calibration | at most 16 mW | 11.02 mW | function |
| final code | at least 3 from either rail (own row) | 30 | function |
| notch rejection, tone at 3.52 GHz | none | 28.8 dB | function |
| least iref pin voltage over the whole run | at least -0.1 V (own row) | 0 V (at the start of the ramp) | function |
| least S21 after calibration, code frozen, at 1.08 and 1.32 V and -40 and 85 C | at least 10 dB (own row) | 10.96 dB (5.2 GHz, 1.08 V, 85 C) | drift |
| largest change of M1's current over the same four points | printed | 7.2 % (1.08 V, -40 C) | drift |
| comparator trip point against the iref pin's current | within 2 % (own row) | -0.33 % | comparator_offset |
| M1 current error after calibration, 10 mismatch samples | at most 8 % | 3.66 % worst (sample 3) | calibration |
| M1 current error before calibration, 10 mismatch samples | printed | 0.38 to 4.31 % | calibration |
| IIP3 at 2.44 GHz (tones at 2.42 and 2.46 GHz, -30 dBm) | at least -10 dBm (stretch) | -4.5 dBm | linearity |

The plan's aim of at least 11 dB of S21 at 5.2 GHz at every corner, crossing and
drift point is not reached (see below). L3 at 0.16 nH resonates with Cgs2 near
15.5 GHz, so its enhancement stays at a third of a decibel at 5.2 GHz
(doc/notes/c3-rf-ground.md).

## Results over the corners and the mismatch run

The worst figure of each row over the five corners (and the ten mismatch
samples where the row has them) comes from the same CI run at commit 4d73159,
whose `signoff run signoff/lna.toml` ended SIGNOFF OPEN with every miss on the
pending list, and whose planted fault (Ls at ten times its value) was caught by
the s21_5g2 row. Views as in the table above.

| Row | Specification | Worst | Where |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 10.22 dB | ss_hot |
| S21 at 5.2 GHz | at least 10 dB | 10.62 dB | ss_hot |
| NF at 2.44 GHz | at most 5.0 dB | 3.78 dB | ss_hot |
| NF at 5.2 GHz | at most 5.0 dB (stretch 4.0 dB) | 3.58 dB | ss_hot |
| S11 at 2.44 GHz | at most -10 dB | -14.3 dB | ff_hot |
| S11 at 5.2 GHz | at most -10 dB | -11.5 dB | ss_hot |
| least K, 0.1 to 12 GHz, every DAC state | above 1 | 3.00 | ff_hot |
| M1 current error after calibration | at most 8 % | 1.59 % | ss_cold |
| the same, 10 mismatch samples at tt | at most 8 % | 3.66 % | sample 3 |
| cycles to a settled current | at most 40 | 34 | every corner |
| calibrated two-tone gain, lesser band | at least 10 dB | 10.10 dB | ss_hot (2.44 GHz) |
| final code from either rail | at least 3 (own row) | 15 | ss_cold (code 48) |
| least iref pin voltage over the whole run | at least -0.1 V (own row) | 0 V | every corner |
| least mu, 0.1 to 20 GHz, every DAC state | above 1 (own row) | 1.000019 | ff_cold |
| least conductance at M2's source at a resonance | above 0 (own row) | 42.9 mS | ff_hot |
| least S21 of the drift points | at least 10 dB (own row) | 10.22 dB | ss_hot (2.44 GHz, 1.08 V, 85 C) |
| largest current drift over the drift points | printed | 14.8 % | ss_cold (1.32 V, 85 C) |
| comparator trip point | within 2 % (own row) | -1.87 % | ss_cold |
| M1 current error before calibration | printed | 10.4 % | ss_cold |
| power after calibration | at most 16 mW at tt | 12.46 mW | ff_hot (printed) |

The crossings configuration (doc/crossings.rst) runs the short benches at ss
with bcs passives, ff with wcs passives and ff at 85 C and 1.08 V, and meets
every row there; its least S21 is 10.20 dB at 5.2 GHz at ss with bcs passives.

The least S21 at 5.2 GHz over the corners, crossings and drift points is
10.20 dB, against the aim of 11 dB. What limits it is the detuning of both
matches by the 10 percent cap corners, which at ss with bcs passives adds to
the slow devices' lower gain at 85 C, while at ss_hot the lower band is the
weaker one; the output notch's capacitor sets the balance of the two, with L4
at the coil model's bound of 5 nH (doc/notes/crossing-ss-bcs.md). The thinnest
margins are the two-tone gain at ss_hot (0.10 dB above its limit), S21 at
2.44 GHz at ss_hot (0.22 dB) and the comparator's trip point at ss_cold
(0.13 percentage points inside its bound).

The rows hold at the band centres. At the band edges the sparam bench prints
(not rows) the least S21 over 2.400 to 2.4835 GHz and 5.15 to 5.35 GHz and the
greatest S11 over the same ranges. Two of them fall short of the centre limits:
the least S21 over 2.400 to 2.4835 GHz is 8.60 dB at ss_hot and 9.95 dB at ff
with wcs passives. The least S21 over 5.15 to 5.35 GHz is 10.06 dB (ss with bcs
passives), and the greatest S11 is -10.13 dB in the lower band (ss with bcs
passives) and -10.45 dB in the upper band (ss_hot), all within the centre limits.

![S-parameters and noise figure at tt](doc/sparams_tt.png)

The plot shows S21, S11, S22 and the noise figure at tt after calibration, from
the sparam and noise runs of the same CI run, drawn by
`python3 tools/plot_sparams.py SPARAM_RUN NOISE_RUN doc/sparams_tt.png`, which
needs matplotlib. The dotted lines mark 2.44 and 5.2 GHz.

## Drawn blocks

bias_dac, replica and comparator are drawn by one KLayout script each, from the
kit's PCells placed one at a time and wires placed by the script. Each has a
configuration of its own (signoff/bias_dac.toml, signoff/replica.toml,
signoff/comparator.toml) with tt and two extreme corners, the kit's DRC deck,
LVS by Magic and Netgen, a capacitance-only extraction and one row simulated on
that extraction. In signoff/lna.toml and signoff/crossings.toml the three blocks
are simulated from the same extractions. The coils, the LNA core and the VG2
divider stay schematic.

| Block | Matching | Row on the extraction | Limit |
|---|---|---|---|
| bias_dac | 197 unit fingers in a common-centroid array with a ring of dummies, the diode replica of M1 at its centre | largest step between adjacent codes | at most 1.5 mean steps |
| replica | four M1 and four M2 fingers interdigitated abbaabba between dummies | replica current against a sixteenth of M1's | at most 1.5 % |
| comparator | reference diode and its copy in common centroid with dummies, input pair ABBA, loads abba between dummy resistors | trip point against the iref pin's current | within 2 % |

The drawn blocks' own configurations, from the same CI run at commit 4d73159
(each ended SIGNOFF PASS; every row figure from the block's capacitance-only
extraction at tt, ss_cold and ff_hot):

| Block | Area | Extracted wiring | DRC | LVS | Row, worst of three corners | Own rules (`make rules`) |
|---|---|---|---|---|---|---|
| bias_dac | 7684 um2 | 774 fF | no violation | 22 devices and 11 ports match | largest step 1.011 mean steps (ss_cold; 1.003 to 1.011) | LU.b 0, wide-metal 0 |
| replica | 279 um2 | 37 fF | no violation | 10 devices and 6 ports match | 0.50 % (ff_hot; 0.47 to 0.50 %) | LU.b 0, wide-metal 0 |
| comparator | 10985 um2 | 617 fF | no violation | 67 devices and 7 ports match | -1.87 % (ss_cold; -0.33 % at tt, +0.76 % at ff_hot) | LU.b 0, wide-metal 0 |

The replica's planted layout fault (its finger pattern typed abbaabab) was
caught by LVS in the same run. At the crossings the three rows give at most
1.02 mean steps, 1.06 % and -1.14 % (doc/crossings.rst). The comparator's
trip point at ss_cold lies 0.13 percentage points inside its bound of 2 %.

LU.b (every N+ area within 20 um of a substrate tie) and the wide-metal spacing
rules are also measured by the project's own scripts (tools/rules/, `make rules`),
because the analog configurations have no setting for own decks. CI runs them on
every drawn block.

![bias_dac](doc/layout_bias_dac.png)
![replica](doc/layout_replica.png)
![comparator](doc/layout_comparator.png)

The pictures are drawn by `make layout-png` (tools/plot_layout.py) from the
GDS files that `make layout` writes.

## Fresh machine

The PDK must be in `$PDK_ROOT/ihp-sg13g2`, with ngspice 45 (OSDI and d_cosim),
Icarus Verilog, KLayout (with its Python module), Magic, Netgen and `signoff`
on the path. Python needs numpy and pytest
(`python3 -m pip install numpy pytest`).

| Command | What it does |
|---|---|
| `make layout` | draws bias_dac, replica and comparator with the kit's PCells into build/gds/ |
| `make rules` | runs the project's own LU.b and wide-metal spacing scripts on every GDS in build/gds/ |
| `make function` | builds the logic and runs the function bench at tt: power-up, calibration with cal_fsm in d_cosim, then concurrent tones |
| `make test` | builds the logic and runs the tests of the reductions, the rule scripts, the block decks, the logic's d_cosim link and the bench decks |
| `make crossings` | runs the crossings configuration and writes doc/crossings.rst |
| `make layout-png` | renders the drawn blocks into doc/layout_BLOCK.png (tools/plot_layout.py) |

`make gmid` writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos into
build/gmid from the kit's models, and `python3 tools/finger_length.py build/gmid`
prints the comparison behind M1's finger length (doc/notes/m1-finger-length.md).

## Sign-off

`signoff` is a tool the project needs. It judges what the project builds and
builds nothing itself. `signoff run signoff/lna.toml` runs every bench at every
corner of the specification, with the mismatch samples where a row asks for
them, and holds each figure to its limit. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which CI prints after every run. CI fails
on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

Two planted faults come with the parts they test. Each is a patch that
`signoff run` applies to a copy of the project, and the configuration names the
check that must fail:

| Patch | Slip | Configuration | Must fail |
|---|---|---|---|
| tests/faults/ls_decimal.patch | Ls entered as 1.64 nH instead of 0.164 nH | signoff/lna.toml | the s21_5g2 row |
| tests/faults/replica_pattern.patch | the replica's finger pattern typed abbaabab instead of abbaabba, under wiring drawn for the right one | signoff/replica.toml | lvs |

The planted fault that must move a figure of the model, and the one in the
logic, wait for those parts and are on the pending list.

Time of one run, one thread a run, in the CI run at commit 4d73159, with all
five configurations running side by side on the 8 cores of the development
machine (wall time from the deck's start to its reduction's end):

| Bench | Runs in CI | Time a run | Time-out |
|---|---|---|---|
| sparam | 5 corners, 3 crossings, the planted fault's 5 corners | 70 s at most | 10 min |
| noise | 5 corners, 3 crossings | 73 s at most | 10 min |
| drift | 5 corners, 3 crossings | 43 s at most | 10 min |
| comparator_offset | 5 corners, 3 crossings, 3 corners of its own configuration | 109 s at most | the tool's default |
| stability | 5 corners | 766 s (tt) to 1017 s (ss_hot) | 30 min |
| function | 5 corners | 611 s (ff_hot) to 680 s (tt) | 30 min |
| calibration | 10 mismatch samples at tt | 324 s at most | 15 min |
| linearity | tt | 597 s | 15 min |

The extracted bias_dac and comparator, with every finger a device of its own,
set these times (doc/notes/function-bench-time-out.md). CI's whole run
(`bash .ci/run` on a clean clone with an empty HOME, every configuration, all
corners and samples) took 1995 s of wall time (33 minutes) on the 8 cores of the
development machine, above the specification's aim of 30 minutes. On two cores
the lna configuration alone would need about 100 minutes from the run times
above (about 12400 s of runs), inside CI's limit of 120 minutes but with little
to spare.

## Blocks

| Cell | File | Contents | View in the sign-off |
|---|---|---|---|
| coil | cells/coil.spice | Rs in series with L in parallel with Rp, Q = 10 at 2.44 and 5.2 GHz, 1.04 ohm per nH at DC | schematic |
| lna_core | cells/lna_core.spice | M1 (64 fingers of 2 um by 0.25 um), Ls (0.164 nH), M2 (64 fingers of 6.4 um by 0.13 um), L3 (0.16 nH), C3 (30 pF), R2, the input and output networks with their notches, DC blocks | schematic with estimated wire loads |
| cascode_bias | cells/cascode_bias.spice | rppd divider, VG2 = 0.95 vdd | schematic |
| bias_dac | cells/bias_dac.spice | PMOS cells on the reference diode's gate: base cell (134 fingers), binary cells (1 to 32 fingers), half-LSB cell, diode replica of M1 with rsil in its source, CD, RB | extracted layout (layout/bias_dac.py) |
| replica | cells/replica.spice | four M1 fingers, rsil in the source, four M2 fingers at VG2, PMOS enable switch | extracted layout (layout/replica.py) |
| comparator | cells/comparator.spice | PMOS reference diode on iref (156 fingers) and its copy into irep (160 fingers), 1 kohm sense resistor to a 0.75 vdd level, resistor-loaded NMOS preamp, StrongARM latch, SR latch | extracted layout (layout/comparator.py) |
| haltrim_lna | cells/haltrim_lna.spice | top level: the blocks and the kit cells (sg13g2_buf_1, sg13g2_inv_1, sg13g2_nand2_1) through which the logic drives and reads them | schematic |
| cal_fsm | rtl/cal_fsm.sv | SAR controller, WAIT = 3, 33 cycles from reset release to done | d_cosim in the transient benches |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd_rf | supply | 1.08 to 1.32 V | LNA core only, so its current is M1's |
| vdd | supply | same as vdd_rf | bias, replica, comparator, logic cells |
| vss | ground | 0 | substrate and return |
| rfin | input | 50 ohm, AC coupled | RF input |
| rfout | output | 50 ohm, AC coupled | RF output |
| iref | input | 500 uA sink, compliance to 0.25 V | reference, always on: it sets the DAC cells and, while cal_en is high, the comparator's copy |
| code5 to code0, half, cal_en, strobe | input | CMOS | from cal_fsm |
| cmp | output | CMOS | high when the replica current exceeds iref |

## Benches

| Bench | Deck | Reduction | Figures |
|---|---|---|---|
| sparam | benches/sparam.sp | `python3 -m haltrim.post sparam` | after an op-based trim search on the preamp's DC sign: S21, S11 and S22 at 2.44 and 5.2 GHz, the least S21 and greatest S11 over 2.400 to 2.4835 GHz and 5.15 to 5.35 GHz, and the L3 enhancement (S21 less S21 with L3 shorted by a milliohm across it, same operating point) at both bands |
| noise | benches/noise.sp | `python3 -m haltrim.post noise --noiseless-source` | nf at both bands, from .noise, referred to T0 = 290 K |
| stability | benches/stability.sp | `python3 -m haltrim.post stability` | least K to 12 and 20 GHz, least mu, largest determinant over all 128 DAC states (the 64 half-off states with cal_en high and strobe low, as the search visits them, and the 64 half-on states with cal_en low), least conductance at M2's source where its susceptance crosses zero, to 40 GHz |
| function | benches/function.sp | `python3 -m haltrim.post function ...` | settling, current error, power, code, gain with two concurrent tones, notch rejection, least iref pin voltage over the whole run |
| calibration | benches/calibration.sp | `python3 -m haltrim.post calibration ...` | current error before and after calibration, for the mismatch samples |
| drift | benches/drift.sp | `python3 -m haltrim.post drift` | the trim search at the corner's own supply and temperature, then with the code frozen at 1.08 and 1.32 V and -40 and 85 C: S21 at both bands, M1's current, VG2 and M1's VDS |
| linearity | benches/linearity.sp | `python3 -m haltrim.post linearity ...` | IIP3 near 2.44 GHz from two input levels |
| comparator_offset | benches/comparator_offset.sp | in the deck | trip point of the replica current as a ratio of the iref pin's current, by bisection with the latch |
| dac_step | benches/dac_step.sp | in the deck | largest and smallest step between adjacent codes in mean steps, full scale and zero code against 500 uA |
| replica_ratio | benches/replica_ratio.sp | in the deck | the replica's current against a sixteenth of M1's at the same VG1 and VG2 |

Every bench's reference is a cascoded kit NMOS mirror (benches/include/iref_sink.inc)
fed by an ideal 500 uA, with 1 Mohm from the pin to ground. It holds its current
within about 2 percent from 0.25 V up.

The noise bench holds its source and load resistors noiseless, and the
reduction adds the source's noise at 290 K. In this ngspice a resistor's own
`temp` parameter did not hold its noise at 290 K, so the definition of the
noise figure is kept in the reduction. ngspice has no periodic noise analysis,
so no noise figure here covers the clocked parts, which are off after
calibration.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | one KLayout script a drawn block, and the shared placing and wiring helpers |
| rtl/ | cal_fsm and its d_cosim wrapper |
| benches/ | the sign-off decks, benches/include/ the reference sink, the static top level and the XSPICE link to cal_fsm |
| haltrim/ | reductions of the decks' wrdata output |
| tools/ | gm/ID tables, the finger-length comparison, the crossings table, the layout pictures, and tools/rules/ the project's own LU.b and wide-metal scripts |
| tests/ | tests of the reductions, the rule scripts, the block decks and the d_cosim link, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| doc/ | design review table, design notes, the crossings table and the pictures |

pytest and numpy come from PyPI, and matplotlib too for the S-parameter plot only.
Nothing else is installed beyond the tools listed under Fresh machine.

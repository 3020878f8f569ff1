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

Every figure below comes from the schematic (transistors, the kit's rppd, rhigh,
rsil and cap_cmim devices, estimated wire loads and the lumped Q = 10 coil model),
simulated by `signoff sim signoff/lna.toml BENCH --corner tt` at tt (1.2 V,
27 C). Nothing is drawn or extracted yet, and no figure comes from a model.

| Figure | Specification | tt | Bench |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 14.8 dB | sparam |
| S21 at 5.2 GHz | at least 10 dB | 11.9 dB | sparam |
| S11 at 2.44 GHz | at most -10 dB | -27.4 dB | sparam |
| S11 at 5.2 GHz | at most -10 dB | -12.1 dB | sparam |
| S22 at 2.44 and 5.2 GHz | none | -3.8 and -31.2 dB | sparam |
| NF at 2.44 GHz | at most 5.0 dB | 2.58 dB | noise |
| NF at 5.2 GHz | at most 5.0 dB (stretch 4.0 dB) | 2.81 dB | noise |
| least Rollett K, 0.1 to 12 GHz, all 128 DAC states | above 1 | 1.46 (code 63, 1.6 GHz) | stability |
| least mu, 0.1 to 20 GHz, all 128 DAC states | above 1 (own row) | 1.000015 (0.1 GHz) | stability |
| least conductance at M2's source at a resonance, to 40 GHz | above 0 (own row) | 25.8 mS | stability |
| calibrated gain, lesser band, two concurrent tones | at least 10 dB | 11.8 dB (14.7 dB at 2.44 GHz) | function |
| M1 current error after calibration | at most 8 % | 0.72 % | function |
| M1 current error at the reset code, before calibration | printed | 15.5 % | function |
| clock cycles from reset release to settled current | at most 40 | 34 | function |
| power after calibration | at most 16 mW | 10.4 mW | function |
| final code | at least 3 from either rail (own row) | 23 | function |
| notch rejection, tone at 3.52 GHz | none | 32.6 dB | function |
| least iref pin voltage after done | at least -0.1 V (own row) | -8.4 mV | function |
| M1 current error after calibration, 10 mismatch samples | at most 8 % | 2.44 % worst | calibration |
| M1 current error before calibration, 10 mismatch samples | printed | 13.6 to 18.3 % | calibration |
| IIP3 at 2.44 GHz (tones at 2.42 and 2.46 GHz, -30 dBm) | at least -10 dBm (stretch) | -6.2 dBm | linearity |

The typical-corner aims of the plan are met for the noise figure, S11 at
2.44 GHz and K. S21 at 5.2 GHz (11.9 dB against 13 dB) and S11 at 5.2 GHz
(-12.1 dB against -13 dB) fall short of them, which leaves less margin at the
corners than planned.

## Results over the corners and the mismatch run

The worst figure of each row over the five corners (and the ten mismatch
samples where the row has them) comes from one `bash .ci/run` on a clean clone
of this repository (commit 79a37f8, with the shared lock beside it), whose
`signoff run signoff/lna.toml` ended SIGNOFF OPEN
with every miss on the pending list. All come from the schematic.

| Row | Specification | Worst | Where |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 10.44 dB | ss_hot |
| S21 at 5.2 GHz | at least 10 dB | 10.29 dB | ss_hot |
| NF at 2.44 GHz | at most 5.0 dB | 3.48 dB | ss_hot |
| NF at 5.2 GHz | at most 5.0 dB (stretch 4.0 dB) | 3.58 dB | ss_hot |
| S11 at 2.44 GHz | at most -10 dB | -12.2 dB | ff_hot |
| S11 at 5.2 GHz | at most -10 dB | -10.9 dB | ff_hot |
| least K, 0.1 to 12 GHz, every DAC state | above 1 | 1.24 | ff_cold |
| M1 current error after calibration | at most 8 % | 0.98 % | ss_cold |
| the same, 10 mismatch samples at tt | at most 8 % | 2.44 % | sample 2 |
| cycles to a settled current | at most 40 | 34 | every corner |
| calibrated two-tone gain, lesser band | at least 10 dB | 10.16 dB | ss_hot |
| final code from either rail | at least 3 (own row) | 5 | ff_hot |
| least iref pin voltage after done | at least -0.1 V (own row) | -11 mV | ss_hot |
| least mu, 0.1 to 20 GHz, every DAC state | above 1 (own row) | 1.00001 | ff_cold |
| least conductance at M2's source at a resonance | above 0 (own row) | 24.1 mS | ff_hot |
| M1 current error before calibration | printed | 66 % | ff_hot |

The model, the logic's own bench and its flow are not built yet, so their rows
are open. The rows hold at the band centres. At the band edges the same run
gives 9.1 dB of S21 at 2.48 GHz at ss_hot, and S11 above -10 dB at 2.40 GHz at
ff_hot, which is listed as open. Outside CI, the sparam bench at ff and 85 C with vdd at 1.08 V gave
9.65 dB of S21 at 5.2 GHz, which is listed as open.

![S-parameters and noise figure at tt](doc/sparams_tt.png)

The plot shows S21, S11, S22 and the noise figure at tt after calibration, from
the sparam and noise runs of the same CI run (schematic), drawn by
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

RESULTS_DRAWN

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

CPU time of one run at tt, one thread, on this project's development machine:

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| sparam | 5 corners | 6 s |
| noise | 5 corners | 6 s |
| stability | 5 corners | 165 s |
| function | 5 corners | 249 s |
| calibration | 10 mismatch samples at tt | 76 s |
| linearity | tt | 159 s |

CI's whole run (`bash .ci/run` on a clean clone with an empty HOME, every
configuration, all corners and samples) took 456 s of wall time on the 8 cores
of the development machine.

## Blocks

| Cell | File | Contents | View in the sign-off |
|---|---|---|---|
| coil | cells/coil.spice | Rs in series with L in parallel with Rp, Q = 10 at 2.44 and 5.2 GHz, 1.04 ohm per nH at DC | schematic |
| lna_core | cells/lna_core.spice | M1 (64 fingers of 2 um by 0.25 um), Ls (0.166 nH), M2 (64 fingers of 6.4 um by 0.13 um), L3 (0.16 nH), C3 (30 pF), R2, the input and output networks with their notches, DC blocks | schematic with estimated wire loads |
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

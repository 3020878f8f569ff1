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
                                              M1 -- Ls -- vss_ls         base + 6 binary + half-LSB cells,
                                              M2 (gate: L3, R3, C3, R2,  diode replica of M1 (1:16), CD, RB, RB's bypass
                                               series RC)
 rfout <- output network (dual band, notch) <- M2 drain       cascode_bias: rppd divider -> VG2
           vdd_rf decoupling at the top of Ld (100 pF bare, 50 pF damped), vdd decoupling (20 pF bare, 20 pF damped)

 iref (500 uA sink) -> comparator: PMOS reference diode, always on -> gate of every DAC cell
 VG1, VG2 -> replica (1:16 of M1 and M2, enable switch) -> irep <- PMOS copy of iref (comparator)
              comparator: 1 kohm from irep to a 0.75 vdd level, NMOS preamp, StrongARM latch, SR latch -> cmp
 cal_fsm (SystemVerilog SAR, 10 MHz) -> code[5:0], half, cal_en, strobe, bypass -> kit buffers -> bias_dac, replica, comparator
```

## Application circuit

The amplifier is specified and signed off in the application circuit of
benches/include/application.inc, which every RF bench includes. Each supply
pin is fed through 1 nH and 0.1 ohm, a bond wire and its pad. The core's
ground vss and M1's source return vss_ls each go down to the exposed pad
through several bonds, 0.1 nH for each group, and the two groups couple with
k = 0.3. The pad reaches the board through 20 pH of vias. The ports are
referred to the RF pads, with 80 fF of pad and ESD load on each, returned
to the board ground.

```
 vdd_rf supply --0.1 ohm--1 nH--+ vdd_rf pin     vdd supply --0.1 ohm--1 nH--+ vdd pin
                                |                                            |
                      on-chip decoupling                           on-chip decoupling

 vss pin ----0.1 nH--+
                     )  k = 0.3
 vss_ls pin -0.1 nH--+-- exposed pad --20 pH-- board ground

 rfin pad (80 fF) -- 50 ohm      rfout pad (80 fF) -- 50 ohm
```

## Results

The datasheet (doc/datasheet.md) gives every figure at every corner, the
calibration sequence, stability over every code, the drift, crossings, model,
logic block and layouts. The worst figures over the five corners, from one
`bash .ci/run` on a clean clone of commit a80e5cd (transistors: the schematic
core in its application circuit with the exposed pad, with bias_dac, replica
and comparator from their extractions), are:

| Figure | Specification | Worst | Where |
|---|---|---|---|
| S21 at 2.44 GHz | at least 10 dB | 11.02 dB | ss_hot |
| S21 at 5.2 GHz | at least 10 dB | 10.56 dB | ss_hot |
| NF at 2.44 and 5.2 GHz | at most 5.0 dB (stretch 4.0 dB at 5.2 GHz) | 4.31 and 3.38 dB | ss_hot |
| S11 at 2.44 and 5.2 GHz | at most -10 dB | -10.9 and -11.3 dB | ss_cold, ff_hot |
| least K, 0.1 to 12 GHz, all 128 DAC states and the 16 with RB bypassed, gate loop's wiring at twice its estimate | above 1 | 1.32 | ff_cold |
| M1 current error after calibration | at most 8 % | 1.62 % | ff_hot |
| the same, 10 mismatch samples at tt | at most 8 % | 3.66 % | sample 7 |
| cycles from reset release to a settled current | at most 40 | 34 | every corner |
| power after calibration | at most 16 mW at tt | 11.11 mW | tt |
| calibrated gain, two concurrent tones, lesser band | at least 10 dB | 10.43 dB | ss_hot |
| IIP3 at 2.44 GHz | at least -10 dBm (stretch, tt) | -5.1 dBm | tt |
| model against transistors, S21 at both bands | within 1 dB | 0.10 dB | ff_hot |
| logic testbench failures and unknown outputs | none | 0 and 0 | |
| setup and hold slack of cal_fsm, slow and fast corners, 5 % derate | at least 0 | 4.294 and 0.111 ns | slow setup, fast hold |
| route and rule violations of cal_fsm | none | 0 | |

Rows of the project's own hold as well: the least S21 over 5.15 to 5.35 GHz
(10.03 dB at ss_hot, at least 10), VG1's remaining error at every bit's
decision (0.25 half LSB at ss_cold and 0.067 over the mismatch samples, at
most 0.5), the on-resistance of RB's bypass (3.25 kohm at ss_cold, at most 5),
K in the package stress (1.011 at ff_cold, above 1), the trim range on ten
mismatch samples at ss_cold, ff_cold and ff_hot (18 codes or more from either
rail, 4.46 percent worst current error), K cold at 1.2 and 1.32 V (1.29 at
least) and the drift after calibration (10.57 dB at least). The model's
1000-draw yield run is recorded in doc/model_yield.rst and the linearity over
the corners in doc/linearity.rst. Beside the yield run stands the trim range
over 40 mismatch samples (`make trim-range-40` at commit a80e5cd), at worst
15 codes from the nearer rail (ff_cold) and a current error of 4.76 percent
(ff_hot). The aim of 11 dB of S21 is met at 2.44 GHz and not at 5.2 GHz
(10.19 dB at ss with bcs passives). Not reached either are 10 dB over the
whole lower band (9.12 dB at ss_hot) and a lower band centred on 2.44 GHz
with a spread of 4 dB over the corners (5.38 dB). The datasheet gives the reasons, and signoff/pending lists them.
The same CI run took 23 minutes on 8 cores, inside CI's aim of 30, and
the last one, of commit 9e54b1a, 25 minutes with the same figures.

## Fresh machine

On a fresh clone two commands set the machine up and show that it works:

```
make function    # the function bench at tt, about 9 minutes
make test        # the tests, about 2 minutes
```

Each target builds what it needs first: the logic for d_cosim, the drawn
blocks, the Verilog-A model and a Python environment in build/venv. The
environment is made with `python3 -m venv --system-site-packages`, so that
KLayout's module is still found, and pip installs numpy, pytest and matplotlib
into it, because the system's python3 may be externally managed and refuse
pip. The Makefile puts build/venv/bin first on PATH, so the reductions that
signoff starts run in it as well. Run by hand, signoff and the scripts in
tools/ need the same (`export PATH=$PWD/build/venv/bin:$PATH`). A stamp file
(build/venv/installed) keeps later targets from making the environment again,
and `make clean` removes it with the rest of build/. Where Debian's python3 has
no venv module, python3-venv must be installed first. `.ci/run` does that and
then runs the same `make test`.

The machine needs the PDK in `$PDK_ROOT/ihp-sg13g2` (default /opt/pdk) and
OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), with
ngspice 45 (OSDI and d_cosim), OpenVAF, Icarus Verilog, KLayout (with its
Python module), Magic, Netgen, OpenROAD, Yosys and `signoff` on the path.

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim, the gm/ID tables and the Verilog-A model |
| `make venv` | makes the Python environment in build/venv |
| `make layout` | draws bias_dac, replica and comparator with the kit's PCells into build/gds/ |
| `make rules` | runs the project's own LU.b and wide-metal spacing scripts on every GDS in build/gds/ |
| `make test` | runs the tests of the reductions, the model, the rule scripts, the block decks, the logic bench and flow parsers and the d_cosim link |
| `make function` | runs the function bench at tt: power-up, calibration with cal_fsm in d_cosim, then concurrent tones |
| `make signoff` | `signoff run signoff/lna.toml` |
| `make crossings` | runs the crossings configuration and writes doc/crossings.rst |
| `make spread` | prints the spread of S21 at both bands over the corners of the last lna and crossings runs, and the worst S22 where it is a row |
| `make logic` | runs the logic testbench of cal_fsm into build/logic |
| `make flow` | runs the stock OpenROAD flow on cal_fsm into build/flow and times it at both corners |
| `make model-yield` | builds every-code tables at the five corners and runs the model over 1000 mismatch draws into doc/model_yield.rst |
| `make linearity-corners` | runs the linearity bench at the five corners into doc/linearity.rst |
| `make tune` | runs the nodal solve of lna_core's networks at every corner and crossing, prints S21, S11 and K with their agreement with the sparam bench, then searches from the committed values (design note on supply feeds, section Runs) |
| `make trim-range-40` | runs the trim_range bench on 40 mismatch samples at ss_cold, ff_cold and ff_hot and records the worst figures in doc/model_yield.rst |
| `make touchstone` | writes build/touchstone/haltrim_lna_CORNER.s2p at the calibrated code, for system simulation |
| `make plots` | draws the datasheet's curves from a sign-off run (SPEC is its spec folder, RUN its name) |
| `make layout-png`, `make flow-png` | render the drawn blocks and the routed cal_fsm into doc/ |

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

Five planted faults come with the parts they test. Each is a patch that
`signoff run` applies to a copy of the project, and the configuration names the
check that must fail. The datasheet lists what caught each one in the CI run.

| Patch | Slip | Configuration | Must fail |
|---|---|---|---|
| tests/faults/ls_decimal.patch | Ls entered as 0.37 nH instead of 0.037 nH | signoff/lna.toml | the s21_5g2 row |
| tests/faults/decoupling_decimal.patch | the bare vdd_rf decoupling capacitor drawn 25.8 um wide instead of 258 um, a tenth of its 100 pF | signoff/lna.toml | the s21_2g44 row |
| tests/faults/m1_length.patch | M1's fingers drawn at 0.13 um instead of 0.25 um | signoff/lna.toml | the model_s21_2g44 row |
| tests/faults/fsm_sense.patch | the trial bit cleared on the wrong comparator sense | signoff/lna.toml | the logic_failures row |
| tests/faults/replica_pattern.patch | the replica's finger pattern typed abbaabab instead of abbaabba | signoff/replica.toml | lvs |

CI runs `make rtl gmid layout model`. On eight cores or more it then runs the
short configurations side by side (crossings on three of every eight cores,
comparator on two, bias_dac and replica on one each) beside `make rules` and
`make test`, and after them signoff/lna.toml alone on all cores, so that at most
one simulation runs a core. On fewer cores the short group runs one
configuration after another. It prints the
spread of S21 over the corners (`tools/spread.py`), signoff/pending and its own
wall time, and fails on any verdict other than `SIGNOFF PASS` or
`SIGNOFF OPEN`.

## Blocks

| Cell | File | Contents | View in the sign-off |
|---|---|---|---|
| coil | cells/coil.spice | Rs in series with L in parallel with Rp, Q = 10 at 2.44 and 5.2 GHz, 1.04 ohm per nH at DC | schematic |
| lna_core | cells/lna_core.spice | M1 (64 fingers of 2 um by 0.25 um), Ls (0.037 nH, returning on vss_ls), M2 (64 fingers of 6.4 um by 0.13 um), L3 (0.098 nH) with R3 (8.5 ohm), C3 (101 pF), R2, a series RC at M2's gate (31 ohm, 0.59 pF), the input and output networks with their notches, DC blocks, 50 pH of wiring in M1's source, M2's gate loop, the series RC's return and M2's drain, the vdd_rf decoupling | schematic with estimated wire loads |
| cascode_bias | cells/cascode_bias.spice | rppd divider, VG2 = 0.98 vdd | schematic |
| bias_dac | cells/bias_dac.spice | PMOS cells on the reference diode's gate, one 4 um by 1 um finger an LSB: base cell (78 fingers), binary cells (1 to 32 fingers), half-LSB cell (2 um), diode replica of M1 with rsil (1.25 ohm) in its source, CD, RB, RB's bypass (a PMOS of two 1 um by 0.13 um fingers in a well of its own at VB) | extracted layout (layout/bias_dac.py) |
| replica | cells/replica.spice | four M1 fingers, rsil (1.25 ohm) in the source, four M2 fingers at VG2, PMOS enable switch | extracted layout (layout/replica.py) |
| comparator | cells/comparator.spice | PMOS reference diode on iref (422 um in 40 fingers) and its copy into irep (435 um in 40 fingers), 1 kohm sense resistor to a 0.75 vdd level, resistor-loaded NMOS preamp, StrongARM latch, SR latch | extracted layout (layout/comparator.py) |
| haltrim_lna | cells/haltrim_lna.spice | top level: the blocks and the kit cells (sg13g2_buf_1, sg13g2_inv_1, sg13g2_nand2_1) through which the logic drives and reads them, the vdd decoupling | schematic |
| cal_fsm | rtl/cal_fsm.sv | SAR controller, WAIT = 3, done on the 34th clock edge after reset release, RB's bypass closed from reset until bit 1's trial | d_cosim in the transient benches; standard cells by flow/run.sh |
| amplifier model | model/haltrim_lna.va | Verilog-A two-port whose S11, S21 and NF come from a per-code table of the transistors at the same corner | OpenVAF, in the model bench |

## Benches

| Bench | Deck | Reduction | Figures |
|---|---|---|---|
| sparam | benches/sparam.sp | `python3 -m haltrim.post sparam` | after an op-based trim search on the preamp's DC sign: S21, S11 and S22 at 2.44 and 5.2 GHz, the least S21 and greatest S11 over 2.400 to 2.4835 GHz and 5.15 to 5.35 GHz, and the L3 enhancement (S21 less S21 with L3 shorted by a milliohm across it, same operating point) at both bands |
| noise | benches/noise.sp | `python3 -m haltrim.post noise --noiseless-source` | nf at both bands, from .noise, referred to T0 = 290 K |
| stability | benches/stability.sp | `python3 -m haltrim.post stability` | least K to 12 and 20 GHz, least mu, largest determinant over all 128 DAC states (the 64 half-off states with cal_en high and strobe low, as the search visits them, and the 64 half-on states with cal_en low), least conductance at M2's source where its susceptance crosses zero, to 40 GHz; a log grid of 40 points a decade, with the gate loop's wiring at twice its estimate (100 pH) |
| function | benches/function.sp | `python3 -m haltrim.post function ...` | settling, current error, power, code, gain with two concurrent tones, notch rejection, least iref pin voltage over the whole run, VG1's remaining settling error at each bit's decision, VG1 - VB after calibration |
| calibration | benches/calibration.sp | `python3 -m haltrim.post calibration ...` | current error before and after calibration, for the mismatch samples |
| drift | benches/drift.sp | `python3 -m haltrim.post drift` | the trim search at the corner's own supply and temperature, then with the code frozen at 1.08 and 1.32 V and -40 and 85 C: S21 at both bands, M1's current, VG2 and M1's VDS |
| linearity | benches/linearity.sp | `python3 -m haltrim.post linearity ...` | IIP3 near 2.44 GHz from two input levels |
| comparator_offset | benches/comparator_offset.sp | in the deck | trip point of the replica current as a ratio of the iref pin's current, by bisection with the latch |
| dac_step | benches/dac_step.sp | in the deck | largest and smallest step between adjacent codes in mean steps, full scale and zero code against 500 uA |
| model | `python3 -m haltrim.model bench` | the command | the trim search, AC and .noise of the transistors at the codes around the calibrated one, the table, then the Verilog-A model at the ideal search's code: the S21 difference at both bands |
| logic | `python3 tb/run.py` | the command | failures and unknown outputs of the Icarus testbench of cal_fsm |
| flow | `flow/run.sh` | the command | setup and hold slack at the slow and fast corners with a 5 % derate, route and rule violations |
| replica_ratio | benches/replica_ratio.sp | in the deck | the replica's current against a sixteenth of M1's at the same VG1 and VG2 |
| trim_range | benches/trim_range.sp | in the deck | the op-based trim search on mismatch samples at ss_cold, ff_cold and ff_hot: the final code, its distance from the nearer rail and M1's current error |
| bypass | benches/bypass.sp | in the deck | resistance between VB and VG1 at code 32 with RB's bypass closed and open, and the switch's on-resistance from the two |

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
| tb/ | the logic testbench of cal_fsm, its behavioural DAC, replica and comparator, and its runner |
| flow/ | the OpenROAD flow configuration, constraints and script of cal_fsm |
| model/ | the Verilog-A amplifier model and the model bench's deck templates |
| benches/ | the sign-off decks, benches/include/ the reference sink, the static top level and the XSPICE link to cal_fsm |
| haltrim/ | reductions of the decks' wrdata output, the model bench and its yield run, the Touchstone writer |
| tools/ | gm/ID tables, the finger-length comparison, the crossings and linearity tables, the datasheet curves, the layout pictures, and tools/rules/ the project's own LU.b and wide-metal scripts |
| tests/ | tests of the reductions, the rule scripts, the block decks and the d_cosim link, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| doc/ | the datasheet, design review table, design notes, the crossings, linearity and yield tables and the pictures |

pytest, numpy and matplotlib come from PyPI. Nothing else is installed beyond
the tools listed under Fresh machine.

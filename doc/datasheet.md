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
Every figure is taken in the application circuit below, with the supplies and
grounds fed through their bonds and the supply decoupled on chip.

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
| bypass | haltrim_lna | input | CMOS, 0 and vdd | high closes RB's bypass, from cal_fsm |
| cmp | haltrim_lna | output | CMOS | high when the replica current exceeds iref |
| clk | cal_fsm | input | CMOS, 10 MHz | calibration clock |
| rst_n | cal_fsm | input | CMOS, asynchronous | low holds the reset code, and its rising edge starts a calibration |
| cmp | cal_fsm | input | CMOS | from haltrim_lna |
| code[5:0], half, cal_en, strobe | cal_fsm | output | CMOS | to haltrim_lna |
| done | cal_fsm | output | CMOS | high once the calibration has ended |
| bypass | cal_fsm | output | CMOS | high from reset until the edge that sets bit 1's trial, to haltrim_lna |

## Application circuit

The amplifier is specified in the circuit below, which every RF bench
includes (benches/include/application.inc). Each supply pin is fed through
1 nH and 0.1 ohm, a bond wire and its pad. The two grounds go down to the
exposed pad through several bonds each, 0.1 nH for each group, and the two
groups couple with k = 0.3. The pad reaches the board through 20 pH of vias.
Seen from the two ground pins the package is a T network, 70 pH of each
pin's own and 50 pH shared. M1's source returns on vss_ls, so that the bond
of the output network, the decoupling and the logic stays out of the input
loop, and that bond is part of the degeneration. The ports are referred to
the RF pads, each with 80 fF of pad and ESD load that returns to the board
ground.

```
 vdd_rf source --[0.1 ohm]--[1 nH]--o vdd_rf          vdd source --[0.1 ohm]--[1 nH]--o vdd
                                    |                                                 |
                           100 pF || 50 pF + 6.5 ohm                      20 pF || 20 pF + 10 ohm
                           (on chip, at the top of Ld)                    (on chip)
                                    |                                                 |
          +--[0.1 nH]---------------o vss ---------------------------------------------+
 epad ----+        k = 0.3
   |      +--[0.1 nH]---------------o vss_ls (M1's source, through Ls and 50 pH of wiring)
 [20 pH]
   |
 board ground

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
| S21 at 2.44 GHz (dB) | at least 10 | 15.35 | 12.96 | 11.02 | 16.40 | 14.53 |
| S21 at 5.2 GHz (dB) | at least 10 | 12.23 | 12.35 | 10.56 | 13.02 | 11.32 |
| S11 at 2.44 GHz (dB) | at most -10 | -19.0 | -10.9 | -12.2 | -14.6 | -13.6 |
| S11 at 5.2 GHz (dB) | at most -10 | -12.5 | -12.0 | -11.4 | -12.3 | -11.3 |
| S22 at 2.44 GHz (dB) | none | -7.1 | -4.9 | -4.8 | -4.0 | -4.0 |
| S22 at 5.2 GHz (dB) | none | -13.7 | -9.2 | -9.8 | -19.9 | -20.9 |
| NF at 2.44 GHz (dB) | at most 5.0 | 3.05 | 3.07 | 4.31 | 2.12 | 3.10 |
| NF at 5.2 GHz (dB) | at most 5.0 (stretch 4.0) | 2.65 | 2.16 | 3.38 | 2.12 | 3.26 |
| Calibrated gain, two concurrent tones, 2.44 GHz (dB) | at least 10, lesser band | 15.26 | 12.82 | 10.88 | 16.38 | 14.48 |
| Calibrated gain, two concurrent tones, 5.2 GHz (dB) | at least 10, lesser band | 12.11 | 12.21 | 10.43 | 12.94 | 11.23 |
| Notch rejection, tone at 3.52 GHz (dB) | none | 26.0 | 19.6 | 19.9 | 31.3 | 31.4 |
| Least S21, 2.400 to 2.4835 GHz (dB) | none (aim 10) | 14.36 | 11.03 | 9.12 | 15.71 | 13.81 |
| Least S21, 5.15 to 5.35 GHz (dB) | at least 10 (own row) | 11.87 | 11.80 | 10.03 | 12.93 | 11.22 |
| Supply power after calibration (mW) | at most 16 at tt | 11.11 | 9.76 | 9.95 | 12.30 | 12.46 |

The NF is an estimate from .noise at the calibrated operating point, referred
to T0 = 290 K. ngspice has no periodic noise analysis, and the clocked parts are
off after calibration. The noise figure at 5.2 GHz meets the stretch aim of
4.0 dB at every corner.

![S-parameters at the five corners](plot_sparams.png)

![Noise figure at the five corners](plot_nf.png)

S21 at 2.44 GHz spreads 5.38 dB over the five corners and the three
crossings (11.02 dB at ss_hot to 16.40 dB at ff_cold), and S21 at 5.2 GHz
2.83 dB (10.19 dB at ss with bcs passives to 13.02 dB at ff_cold), as CI prints
them. The lower band peaks near 2.39 GHz at tt, so S21 at 2.44 GHz still falls
at the slow corners with the wcs capacitors.

IIP3 near 2.44 GHz, from two tones at 2.42 and 2.46 GHz at -30 dBm each, is
-5.1 dBm at tt in the CI run, against a stretch aim of -10 dBm. The other
corners are not run in CI. `make linearity-corners`, run at commit 31c8148 on
the core before the application circuit, wrote the table of all five in
doc/linearity.rst. Its worst corner is ff_cold at -10.7 dBm,
below the stretch aim. At tt and at both ff corners the intercept from
-25 dBm tones is 2.7 to 4.2 dB lower than from -30 dBm tones, so the IM3 slope
is near 4 rather than 3 there, and the intercept depends on the level at
which it is taken. The -30 dBm figure is the higher of the two.

`make touchstone` writes the two-port at the calibrated code of each corner
into build/touchstone/haltrim_lna_CORNER.s2p (0.1 to 12 GHz, 50 ohm, the pad
loads included) for system simulation.

## Calibration

At power-up rst_n is held low while the supplies and the reference settle.
cal_fsm then holds code = 100000, half = 0, cal_en = 1 and bypass = 1, so the
replica and the comparator are on and RB is bypassed. M1's current at this
reset code is still rising when rst_n is released, because R2 is still
charging C3 and with it M2's gate. rst_n is synchronised in two flops. For
each of the six bits, from bit 5 down, the trial bit is set on one clock edge
and VB and VG1 settle for four cycles (WAIT = 3 in the RTL). strobe is then
high for one cycle, and on the next edge the FSM samples cmp and clears the
bit if the replica current exceeded iref. A bit takes five cycles. The edge
that sets bit 1's trial also lowers bypass, so bits 1 and 0 settle through RB
and the final code includes RB's DC drop. After bit 0 the FSM sets half = 1
and cal_en = 0, which adds the half-LSB cell and switches the replica and
comparator off, and raises done. done rises on the 34th rising clock edge
after rst_n rises (3.4 us at 10 MHz).

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Clock cycles from reset release to a settled current | at most 40 | 34 | 34 | 34 | 34 | 34 |
| Final code | 3 or more from either rail | 28 | 39 | 39 | 20 | 19 |
| M1 current error after calibration (%) | at most 8 | 0.95 | 1.05 | 0.69 | 1.28 | 1.62 |
| M1 current error at reset release, 0.6 us after the supply ramp, while M2's gate still settles (%) | printed | 1.4 | 18.4 | 16.9 | 9.1 | 10.3 |
| Comparator trip point against the iref pin's current (%) | within 2 (own row) | -0.01 | -1.60 | -0.73 | 0.56 | 1.10 |
| Least iref pin voltage over the whole run, ramp included (V) | at least -0.1 | 0 | 0 | 0 | 0 | 0 |
| VG1's remaining settling error at the worst bit's decision (half LSBs) | at most 0.5 (own row) | 0.052 | 0.250 | 0.106 | 0.029 | 0.022 |
| VG1 - VB after calibration (mV) | printed | -0.012 | -0.050 | -0.026 | -0.008 | -0.009 |
| Bypass on-resistance at code 32 (kohm) | at most 5 (own row) | 2.76 | 3.25 | 2.92 | 2.52 | 2.20 |

Ten fixed-seed mismatch samples of the whole circuit at tt, with cal_fsm in
d_cosim, all settle in 34 cycles:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Final code | 31 | 31 | 27 | 30 | 27 | 27 | 29 | 29 | 25 | 27 |
| Error after calibration (%) | 1.93 | 1.86 | 0.26 | 0.95 | 2.49 | 1.33 | 3.66 | 0.18 | 1.11 | 0.06 |
| Error at reset release, 0.6 us after the supply ramp, while M2's gate still settles (%) | 2.91 | 3.11 | 1.30 | 3.22 | 0.77 | 0.26 | 0.22 | 3.22 | 0.88 | 1.67 |
| VG1 settling, worst bit (half LSBs) | 0.056 | 0.054 | 0.067 | 0.051 | 0.063 | 0.063 | 0.058 | 0.054 | 0.063 | 0.063 |

The worst error after calibration is 3.66 percent against a limit of 8, and
VG1's worst remaining settling error 0.067 half LSB against 0.5.

The DAC's LSB is one finger of 4 um by 1 um, 0.92 to 1.00 percent of iref, over
a base of 78 fingers, so the full code gives 1.33 to 1.42 of iref. The
trim-range bench runs the op-based trim search on ten mismatch samples at
ss_cold, ff_cold and ff_hot. Its codes lie 18 codes or more inside the nearer
rail (at least 3, own row), and its current errors are 4.46 percent at most
(at most 8, own row). Over 40 samples (`make trim-range-40` at commit a80e5cd,
recorded in doc/model_yield.rst) the worst are 15 codes from the nearer rail
(ff_cold) and 4.76 percent (ff_hot).

RB charges Cgs1 and, through Lg and L1, the 7.7 pF input DC block with a time
constant of 144 ns at ss_cold. A PMOS switch in bias_dac (two fingers of 1 um
by 0.13 um in a well of its own at VB) therefore bypasses RB while bits 5 to 2
are tried. Its on-resistance at code 32 is given in the table above (at most
5 kohm, own row). VG1's remaining error at each bit's decision is a row of the
project's own, at most 0.5 half LSB at every corner and in the mismatch run.
Bits 5 to 2 settle to the reduction's noise floor, and the worst bit is bit 1,
which settles through RB. The design note "Bypass of RB during the search"
gives the switch, each bit's figure and the switch's cost in S21.

![Calibration at tt, ss_cold and ff_hot](plot_calibration.png)

## Stability over every code

The stability bench sweeps all 128 DAC states at every corner: the 64 states
with the half cell off and cal_en high, as the search visits them, and the 64
with the half cell on and cal_en low, as they stay after calibration. RB's
bypass is open in both. The search tries bits 5 to 2 with the bypass closed,
so the 16 codes whose lower two bits are clear run a third time with it
closed. The bench runs in the application circuit, exposed pad and coupled
bonds included, with the wiring of M2's gate loop at twice its 50 pH
estimate, on a log grid of 40 points a decade from 0.1 to 43 GHz. The feed's
resonance with the decoupling near 0.44 GHz lies inside the K band.

A package stress follows the main sweep: 40 pH from the pad to the board and
k = 0.5 between the bonds, with the gate-loop wiring back at its estimate, on
every eighth code and code 63 with the half cell off and on. With the pad
loads returned to vss instead of the board ground, the package stress fails,
because K falls below 1 near 1.4 to 1.6 GHz at code 63 with the half cell on.
A copy of the stability bench edited for that case (`signoff sim
signoff/lna.toml stability` at commit 227011f, transistors) gave a least K
in the package stress of 0.94, 0.97, 0.86 and 0.97 at tt, ss_cold, ff_cold
and ff_hot, while the main sweep stayed above 1 (1.09 at ff_cold). ss_hot
was not run.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Least Rollett K, 0.1 to 12 GHz | above 1 | 1.43 | 1.44 | 1.66 | 1.32 | 1.45 |
| Least K, 0.1 to 20 GHz | none | 1.43 | 1.44 | 1.66 | 1.32 | 1.45 |
| Least mu, 0.1 to 20 GHz | above 1 (own row) | 1.00001 | 1.00002 | 1.00002 | 1.00001 | 1.00001 |
| Least conductance at M2's source where its susceptance crosses zero, to 40 GHz (mS) | above 0 (own row) | 24.3 | 24.0 | 24.1 | 23.8 | 24.5 |
| Least K in the package stress, 0.1 to 12 GHz | above 1 (own row) | 1.113 | 1.147 | 1.314 | 1.011 | 1.137 |
| Least mu in the package stress, 0.1 to 20 GHz | printed | 1.00001 | 1.00002 | 1.00002 | 1.00001 | 1.00001 |

Cold parts at the typical and the upper supply run as corners of the crossings
configuration: the least K is 1.34 at ss, -40 C, 1.2 V, 1.29 at ss, -40 C,
1.32 V and 1.34 at ff, -40 C, 1.2 V (ff, -40 C, 1.32 V is ff_cold above), and
the least K in the package stress 1.08, 1.02 and 1.03.

The least K falls at code 63 with the half cell on, near 1.5 to 1.7 GHz, at
every corner but ss_cold, where it lies at 9.4 GHz. The package stress is
least at the same code near 1.5 to 1.7 GHz. No state with RB bypassed is the
least at any corner. The least mu lies at 0.1 GHz, where the output port is
almost fully reflected, and does not change with the code. The cascode's source conductance stays positive at
every resonance, so L3 never turns M2's input resistance negative.

![K and mu over every code](plot_stability.png)

## L3 enhancement

The gain that L3 adds is printed as S21 less S21 with L3 shorted by a milliohm
across it, at the same operating point.

| Band | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2.44 GHz (dB) | 0.07 | 0.07 | 0.06 | 0.04 | 0.03 |
| 5.2 GHz (dB) | 0.16 | 0.16 | 0.14 | 0.19 | 0.16 |

L3 is 0.098 nH with 8.5 ohm of rppd in its branch. A series RC at M2's gate
(31 ohm of rppd and 0.59 pF of cap_cmim) damps the ring of Cgs2 with the gate
loop near 10 GHz that the exposed pad's shared 50 pH brings, and costs about
0.1 dB at 5.2 GHz at ss_hot in hand-edited copies of the sparam deck (design
note "The exposed pad and the gate loop").

## Drift after calibration

The drift bench calibrates at the corner's own supply and temperature, freezes
the code, and moves to 1.08 and 1.32 V at -40 and 85 C.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Least S21 at either band (dB) | at least 10 (own row) | 10.82 | 10.57 | 10.57 | 10.58 | 10.58 |
| Largest change of M1's current (%) | printed | 6.9 | 14.0 | 11.6 | 9.2 | 11.3 |

A system that must hold the gain over a supply or temperature change should
calibrate again, because the DAC cells' VSD and M1's VDS follow the supply.

## Crossings

Three crossings of the process, supply, temperature and passive ranges that
the five corners leave out run as corners of their own with the short
benches: ss at 1.08 V and 85 C with bcs passives, ff at 1.32 V and 85 C with
wcs passives, and ff at 1.08 V and 85 C. Every row is met there. The least S21
is 10.19 dB at 5.2 GHz (ss with bcs passives), the least over 5.15 to 5.35 GHz
10.07 dB there, the greatest S11 -10.5 dB and the greatest NF 4.16 dB. The
drift row's least S21 is 10.20 dB at ss with bcs passives. The replica's ratio
stays within 1.20 percent (CI run of commit 9e54b1a, with the ratio bench's
stand-in for M1's source at 0.055 ohm) and the comparator's trip point within
1.07 percent.
doc/crossings.rst holds the table, written by
tools/crossings_table.py from the crossings run of the same CI run. The cold
corners at 1.2 and 1.32 V run the stability rows alone.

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
| Transistors' code / model's code | none | 28 / 27 | 39 / 40 | 39 / 38 | 20 / 19 | 20 / 17 |
| Model S21 at 2.44 GHz (dB) | none | 15.33 | 12.98 | 11.02 | 16.37 | 14.43 |
| Model S21 at 5.2 GHz (dB) | none | 12.22 | 12.37 | 10.56 | 13.00 | 11.25 |
| S21 difference at 2.44 GHz (dB) | at most 1 | 0.024 | 0.012 | 0.006 | 0.036 | 0.100 |
| S21 difference at 5.2 GHz (dB) | at most 1 | 0.024 | 0.014 | 0.010 | 0.032 | 0.092 |
| Model NF at 2.44 / 5.2 GHz (dB) | none | 3.05 / 2.65 | 3.07 / 2.16 | 4.31 / 3.38 | 2.12 / 2.12 | 3.11 / 3.27 |

Because the model and the transistors are read in the same state, they differ
only through the code.
The difference is therefore a check of the calibration against an ideal search
more than of the model's form (doc/notes/model-row-reach.md).

`make model-yield` runs the model over 1000 fixed-seed mismatch draws at every
corner, with tables of every code from the model bench. Each draw perturbs the
replica, the diode replica, M1, every DAC cell, the reference diode, its copy
and the comparator's offset by the kit's sigmas, and an ideal search finds its
code. doc/model_yield.rst records the results.

The run was made with the circuits, benches and model of commit c222551, the
core with the application circuit and the re-sized DAC (the every-code tables
come from transistors, the draws from the model). The comparator's mirror was
redrawn after that run, which moved the trim codes by 0 to 3 (design note
"Comparator mirror in wide fingers"), and the run was not repeated.

| Corner | Codes reached | Draws at a rail | Current error, sd and worst (%) | Least S21 (dB) | Yield against 10 dB |
|---|---|---|---|---|---|
| tt | 17 to 34 | 0 | 1.67, 5.57 | 12.12 | 100 % |
| ss_cold | 28 to 48 | 0 | 1.77, 5.78 | 12.34 | 100 % |
| ss_hot | 27 to 44 | 0 | 1.40, 4.70 | 10.55 | 100 % |
| ff_cold | 10 to 28 | 0 | 1.93, 6.68 | 12.78 | 100 % |
| ff_hot | 9 to 24 | 0 | 1.53, 4.90 | 11.13 | 100 % |

No draw reaches a rail, where the first circuit's DAC ran 14 draws to code 63
at ss_cold. The ten mismatch samples that set the scaled run (signoff sim at
commit c1999ed) spread 2.1 codes at tt, less than the kit's sigmas give (2.6),
so the scaled draws, at 0.79 of the kit's sigmas, are narrower still: their
worst current error is 5.03 percent (ff_cold). With the random terms at 1.40
of the kit's sigmas, the first circuit's ratio, the worst error reached
8.45 percent at ff_cold on the blocks of commit 52ffbcf, and no draw reached a
rail. That tail comes from the replica's match to M1, which the trim cannot
remove.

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
| bias_dac | 8323 | 715 | largest step between adjacent codes (mean steps) | at most 1.5 | 1.007 | 1.015 | 1.005 |
| replica | 262 | 36 | replica current against a sixteenth of M1's (%) | at most 1.5 | 0.75 | 0.77 | 0.78 |
| comparator | 15199 | 526 | trip point against the iref pin's current (%) | within 2 | -0.01 | -1.60 | 1.10 |

![bias_dac](layout_bias_dac.png)
![replica](layout_replica.png)
![comparator](layout_comparator.png)

## Not met and not built

| Item | Figure | Aim | Reason |
|---|---|---|---|
| S21 at 5.2 GHz over the corners and crossings, with the application circuit | 10.19 dB (ss with bcs passives), 10.56 dB over the five corners (ss_hot) | 11 dB | three attempts and the exposed pad's tuning recorded in doc/notes/gain-aims-with-feeds.md; the transistors' gain at 5.2 GHz at the slow hot corners and the input match bound it. At 2.44 GHz the aim is met (11.02 dB at ss_hot) |
| Least S21 over 2.400 to 2.4835 GHz | 9.12 dB (ss_hot) | 10 dB; the specification sets 10 dB at the band centre | the lower band peaks near 2.39 GHz at tt and falls across the band at the wcs capacitors |
| Spread of S21 at 2.44 GHz over the corners | 5.38 dB | 4 dB | centring the lower band on 2.44 GHz took S21 at 5.2 GHz at ss with bcs passives below 10 dB |
| IIP3 at ff_cold | -10.7 dBm (core before the application circuit) | -10 dBm stretch, set at tt only | not run in CI; recorded by `make linearity-corners` at commit 31c8148 |

The RF core is not drawn. Its coils are the lumped Q = 10 model, since the kit
has no inductor model for ngspice, and its wiring is estimated: 50 pH in M1's
source, in M2's gate loop, at M2's drain and in the return of the series RC at
M2's gate. The comparator's trip point at ss_cold is 0.40 percentage points
inside its bound, S21 over 5.15 to 5.35 GHz at ss_hot 0.03 dB above its own
row, and K in the package stress 0.011 above 1 at ff_cold.

## Verification

Every figure above, unless a table names another run, comes from one
`bash .ci/run` on a clean clone of commit a80e5cd with the shared lock beside
it and an empty HOME. It exited 0 after 1402 s (23 minutes) on the 8 cores of
the development machine, and 533 tests passed. Each configuration ended
SIGNOFF PASS, and lna met its 34 rows. A second CI run, of commit 9e54b1a,
after the replica ratio bench's stand-in for M1's source followed Ls and the
layout scripts' shared helpers moved into layout/common.py (the drawn blocks
unchanged by a layer-by-layer XOR), exited 0 after 1485 s with every
configuration SIGNOFF PASS, the same figures for every row of lna, and the
replica's ratio at 0.75 to 0.78 percent (replica configuration) and 0.81 to
1.20 percent (crossings), which the tables above give.

| Configuration | Contents | Verdict |
|---|---|---|
| signoff/lna.toml | every specification row at the five corners, the ten mismatch samples, the trim-range samples, the model, the logic testbench and flow, four planted faults | SIGNOFF PASS |
| signoff/crossings.toml | the short benches at the three crossings, and stability cold at 1.2 and 1.32 V | SIGNOFF PASS |
| signoff/bias_dac.toml | DRC, LVS, extraction and the DAC step row | SIGNOFF PASS |
| signoff/replica.toml | DRC, LVS, extraction, the ratio row and one planted fault | SIGNOFF PASS |
| signoff/comparator.toml | DRC, LVS, extraction and the trip point row | SIGNOFF PASS |

The planted faults are patches that signoff applies to a copy of the project.
Each was caught by the check it names:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/ls_decimal.patch | Ls entered as 0.37 nH instead of 0.037 nH | s21_5g2 row, 8.78 dB at ss_hot, three corners below 10 dB |
| tests/faults/decoupling_decimal.patch | the bare vdd_rf decoupling capacitor drawn 25.8 um wide instead of 258 um | s21_2g44 row, 8.76 dB at ss_hot |
| tests/faults/m1_length.patch | M1's fingers drawn at 0.13 um instead of 0.25 um | model_s21_2g44 row, 2.67 dB at ff_cold, three corners above 1 dB |
| tests/faults/fsm_sense.patch | the trial bit cleared when cmp is low instead of high | logic_failures row, 310 failures |
| tests/faults/replica_pattern.patch | the replica's finger pattern typed abbaabab instead of abbaabba | LVS of the replica |

Run times in the same CI run, each run on one thread, wall time from its
folder's creation to its last output:

| Bench | Runs | Time a run |
|---|---|---|
| function | 5 corners | 492 to 534 s |
| linearity | tt | 418 s |
| calibration | 10 mismatch samples | 265 to 318 s |
| stability | 5 corners | 137 to 234 s |
| flow | once, 2 threads | 156 s |
| comparator_offset | 5 corners | 48 to 54 s |
| model | 5 corners | 28 to 48 s |
| drift | 5 corners | 18 to 25 s |
| sparam | 5 corners | 8 to 13 s |
| noise | 5 corners | 8 to 12 s |
| trim_range | 30 mismatch samples | 7 to 14 s |
| bypass | 5 corners | 1 to 4 s |
| logic | once | under 5 s |

CI ran the four short configurations, the layout rules and the tests side by
side first (crossings on three cores, comparator on two, bias_dac, replica
and the tests on one each), which ended 271 s after CI started. signoff/lna.toml
then ran alone on all eight cores: its rows took 1018 s and its planted
faults 112 s. The five function runs and the ten calibration samples are
still about two thirds of the lna configuration's CPU time. The design note
"CI's wall time" gives the steps that brought CI from 34 to 27 minutes.
# Bypass of RB during the search

RB (rhigh, 11 kohm nominal) carries VB to M1's gate and keeps RF off the bias.
It also charges Cgs1 and, through Lg and L1, the 7.7 pF input DC block, so VG1
follows a new trial code with a time constant of about 92 ns at tt and 144 ns
at ss_cold. A PMOS switch in bias_dac shorts RB while bits 5 to 2 are tried.
It opens on the clock edge that sets bit 1's trial, so bits 1 and 0 settle
through RB and the final code includes RB's DC drop from VG1's leakage. The
search's timing is unchanged (WAIT = 3, done on the 34th edge after reset
release).

## The switch

| Item | Value |
|---|---|
| Device | xbp in bias_dac, sg13_lv_pmos, two fingers of 1 um by 0.13 um |
| Terminals | VG1 on the shared middle diffusion, VB on the two outer ones |
| Well | an n-well of its own with its tie on VB |
| Gate | bypass_n, low closes the switch |
| Drive | cal_fsm's bypass output through sg13g2_buf_1 and sg13g2_inv_1 in haltrim_lna |
| Layout | below RB beside the VB trunk, inside the block's outline |

An NMOS driven from vdd has only 0.38 to 0.48 V of gate drive at ss_cold with
VG1 at 0.6 to 0.7 V. A PMOS with its well at vdd loses its drive to the body
effect, most at ff_hot. With its well on VB the PMOS has no body effect, its
source and drain junctions sit at VG1 - VB, tens of microvolts once settled,
and only the well is reverse biased to the substrate. A transmission gate
would add the NMOS's capacitance for little conductance and was not used.

The switch needs little conductance. With RB bypassed by 5 kohm the time
constant is about 49 ns at the nominal RB, which leaves bit 4's 32 half LSBs
at 0.01 half LSB after the 400 ns from trial to strobe. A wider switch only
puts more off capacitance on VG1, which detunes the input match. 2 um is the
least width in steps of 0.5 um that holds 5 kohm at every code: at code 0,
where VG1 is lowest, it gives 4.43 kohm at ss_cold and 2.83 kohm at ff_hot,
where 1.5 um gives 5.99 kohm at ss_cold. VG1 sits on the shared diffusion of
two fingers, which takes the junction on VG1 from 0.68 to 0.38 um^2 in the
extraction. The device alone loads VG1 with 1.24 fF when off (ngspice AC at
5.2 GHz, ss, 85 C, VG1 and VB at 0.65 V, gate at 1.08 V), against 1.71 fF for
one 2 um finger, and the extraction adds 0.44 fF of wiring on VG1.

The bypass bench (benches/bypass.sp) holds bias_dac at code 32 and drives 1 uA
into VG1 one way and then the other, so that VG1's leakage drops out. It takes
the resistance from VB to VG1 with the switch closed and open and derives the
switch's on-resistance from the two as Ron = Rc Ro / (Ro - Rc). Extracted
bias_dac:

| Corner | VG1 at code 32 (V) | open (kohm) | closed (kohm) | Ron (kohm) |
|---|---|---|---|---|
| tt | 0.696 | 11.10 | 2.21 | 2.76 |
| ss_cold (1.08 V) | 0.752 | 16.10 | 2.70 | 3.25 |
| ss_hot | 0.752 | 12.09 | 2.35 | 2.92 |
| ff_cold | 0.647 | 9.73 | 2.00 | 2.52 |
| ff_hot (1.32 V) | 0.646 | 7.31 | 1.69 | 2.20 |

## Control

cal_fsm's bypass output is a register of its own, so that a later enable mode
can close the same switch for two cycles after its enable takes effect.

| Interval | bypass |
|---|---|
| reset held, and the synchroniser's two edges after its release | 1 |
| START and the trials of bits 5 to 2, up to the comparison of bit 2 | 1 |
| from the edge that compares bit 2 and sets bit 1's trial (the 23rd after reset release) | 0 |
| after done | 0 |

The logic bench checks bypass at reset, at every edge of every search and for
eight cycles after done. Three copies of the RTL with the switch opened a bit
early, a bit late and never each fail it.

## Settling at each decision

VG1's remaining error at each bit's decision, in half LSBs of VG1, from the
calibration and function benches' reduction (haltrim/bias_settling.py):

| Bit | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|
| ss_cold, with the bypass | 0.028 | 0.030 | 0.029 | 0.029 | 0.242 | 0.133 |

Without the bypass, the function bench's record of the CI run of commit
b2074a2 gave 1.98 half LSBs for bit 4 and 0.97 for bit 3 at ss_cold (design
note "VG1 still settling at the decision at ss_cold"). The CI run of commit
cfa984f gave 1.99 for the worst bit at ss_cold, 0.42 at tt and 0.85 at ss_hot.
With the bypass, bits 5 to 2 have settled before their windows open 200 ns
after the trial, and at ss_cold the windows move by 11 uV or less, the
solver's own noise. The reduction reads such a window as settled to within its
noise floor of 20 uV (0.029 half LSB at ss_cold's half LSB of 0.69 mV), which
it never reports less than, so those four figures are the floor itself. Bits 1
and 0 settle through RB and keep 0.24 and 0.13 half LSB, as RB's 144 ns
predict from their steps of two and one LSB.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| worst bit's remaining error (half LSB, at most 0.5) | 0.049 | 0.242 | 0.101 | 0.022 |
| current error after calibration (%) | 0.87 | 1.13 | 0.61 | 1.54 |
| final code | 28 | 39 | 39 | 19 |
| VG1 - VB after calibration (mV) | -0.011 | -0.048 | -0.025 | -0.009 |

VG1 - VB after calibration is tens of microvolts in the kit's models, one to
three nanoamperes through RB, and the trim takes it in with bits 1 and 0.

## Input match

The switch is open after calibration, so the RF benches see its off
capacitance. S21 at ss_hot, the corner of the least margin, from the sparam
bench:

| View | S21 at 2.44 GHz (dB) | S21 at 5.2 GHz (dB) | least S21, 5.15 to 5.35 GHz (dB) |
|---|---|---|---|
| extracted, no switch (CI run of commit cfa984f) | 11.00 | 10.62 | 10.04 |
| schematic of every block, no switch | 10.987 | 10.609 | 10.026 |
| schematic of every block, one 2 um finger | 10.956 | 10.583 | 9.998 |
| extracted, one 2 um finger | 10.958 | 10.585 | 10.000 |
| extracted, two 1 um fingers (as drawn) | 10.969 | 10.594 | 10.010 |

The drawn switch costs about 0.03 dB at both centres at ss_hot and leaves the
least S21 over the upper band at 10.01 dB against its row's 10 dB. S11 at
ss_hot is -14.61 and -10.94 dB at 2.44 and 5.2 GHz (-14.8 and -11.0 dB in
the CI run) and NF 4.10 and 3.43 dB (4.10 and 3.42 dB). At ff_hot S21 is
15.11 and 11.33 dB and S11 -13.59 and -11.54 dB (15.12, 11.35, -13.5 and
-11.5 dB). The function bench's gain with two tones falls by 0.01 to 0.03 dB
at the four corners run, 10.45 dB at ss_hot for the lesser band.

These runs predate the exposed pad and the networks' second tuning (design
note "The exposed pad and the gate loop"). With both and the drawn switch,
`make tune` at commit 865b635 gives 11.02 dB at 2.44 GHz and 10.03 dB over
5.15 to 5.35 GHz at ss_hot, and the sparam bench agrees within 0.0003 dB.

## Runs

All runs are `signoff sim signoff/lna.toml BENCH --corner CORNER`, with the
extracted bias_dac, replica and comparator unless the table says schematic
(`--schematic`):

- the switch as drawn, commit bfac64e: bypass at the five corners, function at
  tt, ss_cold, ss_hot and ff_hot, calibration at ss_cold (`--samples 0`),
  sparam at ss_hot and ff_hot, noise at ss_hot
- one 2 um finger, commit d6337fb: sparam at ss_hot, extracted and schematic
- no switch: sparam at ss_hot with `--schematic` and xbp left out of a copy of
  bias_dac's netlist
- code 0: the bypass bench with its code lines set to code 0 in a copy, at
  ss_cold and ff_hot, and with 1.5 um at ss_cold (schematic)

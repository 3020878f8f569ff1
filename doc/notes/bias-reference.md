# DAC reference that followed vdd

The first DAC reference was (vdd - VSG)/R. Calibrated at 1.32 V, M1 fell from
8 to 5.3 mA when vdd dropped to 1.08 V with the code frozen, and calibrated at
1.08 V it rose to 12.0 mA at 1.32 V, so a slow part lost its gain with no new
calibration.

Cause: the calibration trims the DAC against the reference at one supply, and
nothing held the reference once the supply moved.

Fix: iref is never steered or opened. It enters a PMOS reference diode in the
comparator (four units of 39 fingers, 2.5 um by 1 um, gm/ID near 11), which
stays on after calibration, and every DAC cell mirrors that diode. One finger
is 0.64 percent of iref. The base cell has 134 fingers (0.86 of iref) and the
full code adds 63 fingers (1.26 of iref). A constant-gm reference was not
chosen, because M1's current would then move by more than 1.5 times between
-40 C and 85 C after calibration, and it would need a start-up circuit.

The comparator needs a copy of iref that works at 1.08 V and ss_cold. The copy
(four units of 40 fingers, matched to the diode) sources its current into the
sense node, where the replica sinks its own. Only their difference flows in a
1 kohm rppd to a level of 0.75 vdd from four equal rppd units, and the preamp
compares the sense node with that level. The zero crossing does not depend on
either resistor. With the copy's drain at 0.25 to 0.33 V below vdd against the
diode's 0.44 to 0.64 V, a copy of equal size delivered 0.955 (ss_cold) to 0.984
(ff_hot) of the pin's current in an operating-point deck at 156 fingers each, so
the copy has 160 fingers. The comparator's own bench (comparator_offset, a
bisection on the replica current as a ratio of the pin's current, schematic,
run by hand at each corner) then gave trip points of -0.23 % (tt),
-1.80 % (ss_cold), -0.94 % (ss_hot), +0.33 % (ff_cold) and +0.95 % (ff_hot).

The needed DAC current, taken from the op-based trim search of the sparam bench
at every corner, runs from 486 uA (ff_hot) to 573 uA (ss_cold), a ratio of 1.18
against 3.6 before. The calibrated codes are 18 (ff_hot) to 48 (ss_cold), so
both rails stay more than 15 codes away, which leaves room for the mismatch
terms.

Two supply terms remain and are bounded by the drift bench instead of removed.
The DAC cells' VSD moves by 0.24 V with vdd while the diode keeps its VSG, which
at 1 um length is about 1.6 percent. M1's VDS moves by about 0.23 V with
VG2 = 0.95 vdd. VG2 cannot be held fixed with a resistor stack, and M1 already
runs at about 0.4 V of VDS at ss_cold and 1.08 V, so a lower fixed VG2 would
cost more gain than the drift does. The drift bench, run by hand at each corner
on the schematic with the trim search at the corner's own supply and
temperature, gave a least S21 of 10.53 dB (ff_cold and ff_hot, measured at
1.08 V and 85 C) to 10.93 dB (tt), and a largest current change of 7.2 percent
(tt) to 14.8 percent (ss_cold, calibrated at 1.08 V and -40 C, measured at
1.32 V and 85 C). Most of it comes with the supply. At ss_cold the current rose
by 12.5 percent at 1.32 V and -40 C and by 2.3 percent at 1.08 V and 85 C, and
at ff_hot, calibrated at 1.32 V and 85 C, it fell by 8.5 percent at 1.08 V and
85 C, where S21 at 5.2 GHz fell from 11.33 to 10.53 dB. The drift row holds
that least S21 at 10 dB or more, and the current change is printed.

The base cell and the LSB were sized again afterwards for the trim's range
under mismatch, as the design note "Trim range of bias_dac under mismatch"
describes.

The diode and the copy were later redrawn in ten wide fingers a unit, with the
diode 8 percent wider to keep the DAC's codes, as the design note "Comparator
mirror in wide fingers" describes.

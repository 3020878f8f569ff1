# Comparator offset with mismatch

benches/blocks/comparator_offset.sp (schematic, tt with the kit's mismatch
models, one seed a run) finds the trip point by bisection on the replica
current. It prints the replica current above the pin current at which cmp
turns to 1 (trip_current_pct, which includes the two sensing loads) and
v(nref) - v(irep) at that point (trip_input_mv, the preamp and latch alone).
Without mismatch the trip is 0.08 mV.

The first design (preamp pair 80 um^2 a side, 15 kohm loads for a gain of
about 4.5, latch input pair 12 um^2, latch cross-coupled NMOS 0.6 um^2) read
1.8 mV rms over seeds 1 to 10, against the 1 mV sigma that the current budget
allows. Runs with mismatch switched off (mm_ok=0) on every device outside one
group split it as below (input offset, rms about the trip without mismatch,
10 seeds each). The total and the preamp pair came
from the early search described in comparator-trip-search.md.

| Group | First design (mV rms) | Final design (mV rms) |
|---|---|---|
| preamp input pair | 0.46 | 0.40 |
| latch cross-coupled NMOS | 1.1 | 0.28 |
| latch input pair | 0.51 | 0.25 |
| everything else (loads, bias, caps, PMOS pair, resets, logic) | about 0.3 | 0.22 |
| all devices | 1.8 | 0.57 |

The latch terms were cut by raising the preamp gain to 8 (20 kohm loads,
gm/ID 21) and by enlarging the latch devices (input pair 30 um^2,
cross-coupled NMOS 8 um^2 at 1 um length, PMOS 2 um^2). The preamp pair grew
to 120 um^2 a side. The regeneration is slower but cmp is still valid within
2.1 ns of strobe at every corner.

Final design, seeds 1 to 10:

| Seed | Trip current (uA) | Trip current (%) | Input offset (mV) |
|---|---|---|---|
| 1 | 2.05 | 0.41 | 0.37 |
| 2 | -2.54 | -0.51 | -0.64 |
| 3 | -2.36 | -0.47 | -0.51 |
| 4 | 1.43 | 0.29 | 0.78 |
| 5 | -0.14 | -0.03 | 0.21 |
| 6 | -0.34 | -0.07 | -0.75 |
| 7 | -0.83 | -0.17 | 0.65 |
| 8 | 0.56 | 0.11 | 0.30 |
| 9 | -0.58 | -0.12 | 0.71 |
| 10 | 0.99 | 0.20 | 0.58 |

Over these 10 seeds the input offset has a mean of 0.17 mV and a standard
deviation of 0.59 mV, and the trip current a standard deviation of 0.30
percent, inside the 0.45 percent that the current budget gives the comparator
with its loads. Seeds 11 to 30 were run as well, and over all 30 the figures
are 0.56 mV and 0.28 percent.

The block testbenches named here were removed with the iref steering, when iref moved onto a PMOS reference diode that stays on (bias-reference.md). The comparator's trip point is now measured by benches/comparator_offset.sp in its own configuration.

The bench's replica side is a current source at a set ratio of the pin's
current, in parallel with 78.5 kohm, the replica's output resistance at its
calibration operating point (VG1 for a replica current of 500 uA, VG2 from
cascode_bias, irep at 0.75 vdd, extracted replica at tt). The source is set at
0.75 vdd, the sense level, and the trip point is read from the current that
the replica side draws. A short DC run gave 60.6 kohm at ss_cold and
77.1 kohm at ff_hot. Against the ideal source the trip point moved by 0.002
percent of the pin's current or less (signoff/comparator.toml on the extracted
comparator, under `signoff sim`):

| Corner | Ideal source (%) | With the output resistance (%) |
|---|---|---|
| tt | -0.3296 | -0.3294 |
| ss_cold | -1.8705 | -1.8695 |
| ff_hot | 0.7595 | 0.7575 |

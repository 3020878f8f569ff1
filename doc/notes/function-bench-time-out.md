# Function bench past its time-out on the extracted blocks

In the CI run on a clean clone of commit 58357d8 (all configurations side by
side on 8 cores), every run of the function bench stopped at its 20-minute
time-out, so the function, current-error, settling, power and code-margin rows
had no value and signoff/lna.toml ended SIGNOFF FAIL.

Cause: the drawn bias_dac and comparator are simulated from their extraction,
where Magic lists every finger as a device of its own: 319 MOS devices in
bias_dac and 416 in the comparator, against a few dozen multi-finger instances
in the schematic. One time step then cost about 24 ms at tt. The record of the
tt run, repeated alone on an idle machine by `signoff sim signoff/lna.toml
function --corner tt` (1122 s of CPU), held 13618 steps up to 5.5 us (power-up
and calibration, 330 s in a copy of the deck stopped there) and 33425 steps of
about 3 ps in the 100 ns of tones after it.

Fix: the tones are read over 25 ns, from 20 to 45 ns after they start, and the
run stops there. 25 ns holds whole periods of all three tones (61, 130 and 88).
On the tt record above, the gains read over 5.52 to 5.545 us and over 5.55 to
5.6 us differ by less than 0.001 dB at both bands and 0.003 dB in the notch
rejection. The bench's time-out is 30 minutes, the most a run may have. The
dummies and the matched arrays stay as drawn.

# Comparator mirror in wide fingers

The comparator's reference diode and its iref copy were drawn as eight units of
39 and 40 fingers of 2.5 um by 1 um. Magic extracts one device a finger, so the
two arrays alone were 316 of the 428 devices of the extracted comparator and
about 40 percent of the devices of the whole circuit. In a profile of the
calibration transient at tt (`perf record` on ngspice), three quarters of the
time went into the PSP model's evaluation, which runs once a device and
iteration whatever its width. A copy of that run's netlist with the mirror's
fingers merged by hand took 26 s against 46 s for the first microsecond (both
with KLU), so the
finger count set the CPU time of every transient bench (function, calibration,
linearity, comparator_offset).

## The redraw

Each unit now has ten fingers in the same 4 + 4 common-centroid plan (ab, ba,
ba, ab), and each row still ends in a two-finger dummy tied to vdd, now at the
new finger width. The extracted comparator has 192
devices, and the cell grew from 10985 to 15199 um2, most of it empty space at
the top right of the taller array.

The first redraw kept the total widths (97.5 um a unit for the diode, 100 um
for the copy). At tt the calibration bench ran about 25 percent faster on
average (three runs against two, on a loaded machine), but every DAC cell
carried about 7 percent more current (6.1 percent at ss_cold, 6.8 at tt,
7.8 at ff_hot, from a small op deck). A 9.75 um finger of the kit's PMOS needs
5 to 7 mV more VSG than a 2.5 um finger at the same current a micrometre, and
the DAC's 4 um fingers mirror that VSG. The op-based trim search then ended 6
to 7 codes lower at ss_cold, ff_cold and ff_hot, which took ff_hot to about
2 codes from the lower rail at 4 sigma of mismatch (the design note "Trim range
of bias_dac under mismatch" sizes the DAC for 3).

## The fix

The diode's fingers were widened to 10.55 um, 8 percent more width, which
lowers its VSG and brings the DAC back. The copy keeps its share of the
diode's width and sets the trip point, which moves about 0.1 percent for each
10 nm of its finger width. At 10.87 um the trip point is centred over the
corners.

| Figure | 2.5 um fingers | 10.55 / 10.87 um fingers |
|---|---|---|
| trim code without mismatch, ss_cold / ff_cold / ff_hot | 37 / 20 / 19 | 40 / 20 / 20 |
| DAC zero code and full scale at tt, share of iref | 0.780 and 1.396 | 0.772 and 1.382 |
| largest DAC step at tt (mean steps) | 1.007 | 1.007 |
| trip point, ss_cold / tt / ff_hot (%) | -1.87 / -0.33 / 0.76 | -1.60 / -0.01 / 1.10 |

The trim codes and the DAC figures come from `signoff sim` runs of trim_range
(`--samples 0`) and of bias_dac's dac_step, before and after the redraw. The
trip points before it are those of the CI run of commit b2074a2, and after it
those of `signoff sim signoff/comparator.toml comparator_offset` at each
corner.
The CI run of commit cfa984f, which signed off the redraw, gave the same trip
points and gives the figures at every corner in the datasheet.

# Trim range of bias_dac under mismatch

bias_dac mirrors the comparator's reference diode (156 fingers of 2.5 um by
1 um) into the diode replica. Every cell is built from one PMOS finger of
4 um by 1 um, and one finger is the LSB:

| Cell | Fingers | Share of iref at tt |
|---|---|---|
| base, always on | 78 | 0.78 |
| bits 5 to 0 | 32, 16, 8, 4, 2, 1 | 0.98 % a code |
| half cell | one finger of 2 um | half an LSB |
| full code with the base | 141 | 1.40 |

The switches keep the ratio of the earlier design, 0.3 of their cell's
width at 0.13 um. The array is drawn with the same common-centroid plan as
before, now 23 columns by 11 rows of 4 um units with the diode replica in a
hole at the centre. One unit of each half of the array is left as a dummy,
because 78 base units, 63 code units and the half cell fill 142 of its 144
active places.

## Needs at the corners

The code that the op-based trim search of the sparam bench reaches sets the
need of each corner. The need lies between the final code and the next one,
and the half cell puts the calibrated current in the middle of that step. The LSB and the span (the full code's current over the
base's) come from the dac_step bench at the same corner.

| Corner | Code | LSB, share of iref | Need, share of iref | LSB over the need | 4 sigma, codes | Codes at plus and minus 4 sigma |
|---|---|---|---|---|---|---|
| tt | 28 | 0.977 % | 1.058 | 0.92 % | 11.7 | 16 to 40 |
| ss_cold | 39 | 0.936 % | 1.132 | 0.83 % | 13.1 | 26 to 52 |
| ss_hot | 38 | 0.941 % | 1.132 | 0.83 % | 13.0 | 25 to 51 |
| ff_cold | 21 | 0.992 % | 1.000 | 0.99 % | 10.9 | 10 to 32 |
| ff_hot | 20 | 0.995 % | 0.993 | 1.00 % | 10.8 | 9 to 31 |
| ss_bcs | 38 | 0.941 % | 1.132 | 0.83 % | 13.0 | 25 to 51 |
| ff_wcs | 20 | 0.995 % | 0.993 | 1.00 % | 10.8 | 9 to 31 |
| ff_lowv | 29 | 0.970 % | 1.063 | 0.91 % | 11.8 | 17 to 41 |

The span is 1.77 at ss and 1.79 at tt and ff. The half-LSB term of the
current error is 0.41 to 0.50 percent.

## Mismatch

M1's own mismatch cancels from the need, because both replicas copy it. What
remains is the diode replica against the sensing replica (about 1.84 percent
each), the comparator with its iref copy (0.45 percent) and the DAC cells
against the reference diode (about 0.3 percent). In quadrature that is a
sigma of 2.7 percent of the need, and 4 sigma is 10.8 percent. At ss_cold
this is 0.122 of iref, or 13.1 codes of 0.936 percent, which takes code 39 to
52, 11 codes below the top rail. At ff_hot it is 10.8 codes, which takes
code 20 to 9. The least distance to a rail over the corners and crossings is
therefore 9 codes (ff_hot and ff_wcs), against the 3 codes required.

Counted in LSBs of the chosen design, the needs at plus and minus 4 sigma are
89 LSBs (ff_hot) and 134 LSBs (ss_cold), 45 apart. With 3 codes kept from
each rail, 57 codes must hold that range, so the least LSB that meets the
requirement is 0.79 of the chosen one (0.74 to 0.79 percent of iref), with a
base of about 110 of those LSBs and a span of 1.57. The chosen span of 1.78
leaves about 6 codes more on either side, so that a sigma of 3.5 percent
still stays 6 codes from the rails. That larger spread is what the
calibration bench's ten samples at tt showed in the CI run of commit 793f58f
(a code spread of 5.7 codes of 0.64 percent). The top code draws 1.42 times
the need of ff_hot, about 11.4 mA in M1.

A unit of 2.5 um fingers, two to the LSB, was not taken. It would have made
the LSB 1.28 percent of iref, the half-LSB term 0.55 to 0.66 percent, and
the top code about 1.5 of iref.

## Unit width

The first re-sized schematic scaled the 2.5 um cells to 4 um fingers with a
base of 74, which was to place tt near code 29. The sparam bench at the five
corners (`signoff sim signoff/lna.toml sparam --schematic`) gave codes 32
(tt), 43 (ss_cold), 42 (ss_hot), 25 (ff_cold) and 24 (ff_hot), 3 to 4 codes
high at every corner. A 4 um finger of the kit's PMOS carries about 3 percent
less current a micrometre than a 2.5 um finger at the same gate voltage, so
the base was raised to 78 fingers, which centres the 4 sigma range between
the rails.

## Trim-range bench

The trim_range bench runs the same trim search as the sparam bench, then the
calibrated state (bit 0 set from the final code, half cell on, cal_en low),
and prints the final code, its distance to the nearer rail (code_margin) and
the absolute error of M1's current against 16 times the iref pin's
(i_error_pct). ngspice only warns when a probed node is missing and then reads
the comparison as false, so a top level without the comparator's nodes would
end the search at code 0 and still print figures. The bench checks those
nodes and both currents first and prints no figure without them. Its test
with a stand-in that has no comparator showed that case.

The rows trim_code_margin (at least 3 codes) and trim_current_error (at most
8 percent) run it at ss_cold, ff_cold and ff_hot with 10 mismatch samples
each (seeds 1 to 10 at every corner), 30 runs of about 11 s of CPU each on the
extracted blocks.

| Corner | Final codes of samples 1 to 10 | Least margin | Greatest error |
|---|---|---|---|
| ss_cold | 36, 36, 41, 41, 43, 34, 38, 37, 35, 40 | 20 | 3.41 % |
| ff_cold | 19, 19, 23, 23, 25, 17, 21, 19, 17, 23 | 17 | 2.99 % |
| ff_hot | 19, 19, 22, 22, 23, 17, 20, 19, 17, 21 | 17 | 3.85 % |

The code spread of those samples (sigma 2.1 to 3.0 codes) is 2.1 to 2.8
percent of the need.

## Rows that the DAC moves

The top code now draws more current, so the stability sweep (all 128 DAC
states) was run at ff_cold and ff_hot. The least K from 0.1 to 12 GHz is 2.98
and 2.97 (both at code 63), the least mu 1.000019 at both and the least
conductance at M2's source 44.8 and 41.1 mS. The calibration bench's ten
mismatch samples at tt reached codes 23 to 30 with a worst current error of
3.77 percent (sample 5). The function bench at tt ended at code 28 with a
current error of 0.46 percent, 34 cycles to a settled current and 11.08 mW.
The drift bench's least S21 over the five corners is 10.22 dB (ss_hot), and
the largest current change 15.0 percent (ss_cold).

## Settling of VG1

rhigh's 11 kohm charges Cgs1 and, through Lg and L1, which are short at DC,
the 4.5 pF input DC block. A transient of the sparam bench's netlist at the
calibrated code, with 50 ohm at rfin and one code bit stepped (bit 0 at tt,
bit 3 at ss_cold), settled with a time constant of 57 ns at tt and 89 ns at
ss_cold.

## Runs

The figures come from `signoff sim` on commit 0b2a43d (schematic core,
bias_dac, replica and comparator from their extractions): sparam at the five
corners (signoff/lna.toml) and at ss_bcs, ff_wcs and ff_lowv
(signoff/crossings.toml), trim_range at ss_cold, ff_cold and ff_hot, and
dac_step at tt, ss_cold and ff_hot (signoff/bias_dac.toml), at ss_cold and
ff_hot with `--at temp=85,-40` for ss_hot and ff_cold, and at the three
crossings (signoff/crossings.toml). The stability, calibration, function and
drift runs were made at commit c1999ed, which changed only the benches and the
logic testbench's model after 0b2a43d.

## After the retuned core

The core was then retuned for its application circuit, with VG2 at 0.98 of
vdd, which moves the replicas' drain voltages and with them the needs. In the
CI run of commit b2074a2 the sparam bench's codes are 27 (tt), 37 (ss_cold),
36 (ss_hot), 20 (ff_cold) and 19 (ff_hot), and 19 to 36 at the crossings.
With 4 sigma of about 10.7 codes at ff_hot, the nearest rail is then about
8 codes away at ff_hot and ff_wcs, against the 3 required. The trim-range
samples of the same run stay 18 codes or more from either rail.

## After the wide-finger diode

The reference diode was redrawn in fingers of 10.55 um, 8 percent wider in all
than the 156 fingers of 2.5 um, because a wide finger needs more VSG for the
same current and the first redraw at the old width took every code 6 to 7
lower. With the wider diode the op-based trim search without mismatch ends at
codes 40 (ss_cold), 20 (ff_cold) and 20 (ff_hot), against 37, 20 and 19
before, so the 4 sigma range keeps its distance from the lower rail and comes
3 codes nearer the upper one (design note "Comparator mirror in wide fingers").

# CI's wall time

CI aims at 30 minutes on 8 cores. The CI run of commit b2074a2 took 2046 s
(34 minutes). The CI run of commit 31c8148 took 2403 s, and this revision
added the application circuit to every bench, the trim-range samples, the
planted decoupling fault and the cold stability crossings.

## Attempt 1: the stability grid

The stability sweep ran 400 linear points from 0.1 to 40 GHz at each of its
128 states. It now runs a log grid of 40 points a decade from 0.1 to 43 GHz
(105 points), which still steps 6 percent across the feed's resonance and the
K minimum near 10 GHz. A stability run took 134 to 282 s in the CI run of
commit b2074a2, against 460 to 558 s in that of commit 31c8148.

## Attempt 2: shorter transients

The function and calibration benches ramp the supplies in 0.2 us instead of
0.5 us and release reset at 0.8 us instead of 1.5 us, and their records end
40 cycles after the release. A function run took 685 to 708 s and a
calibration sample 311 to 344 s, against 795 to 945 s and 329 to 407 s at
commit 31c8148, with the feeds and the decoupling now in the circuit. A
maximum step of 2 ns in place of 1 ns saved 6 percent of a calibration
sample's CPU time in one pair of `signoff sim` runs on a loaded machine, and
was not taken.

## Attempt 3: the cores

signoff/lna.toml runs on six cores and, beside it on two, the layout rules,
the tests and the other four configurations one after another, so that no
more than eight simulations run at once. The lna configuration's rows took
1666 s and its planted faults 364 s after them. The faults' time is set by
M1 drawn at 0.13 um, whose model runs cover every code between the trimmed
and the ideal one at five corners. The other configurations were done after
16 minutes, so two cores stood idle for the last 18.

## Attempt 4: the comparator's extraction

A profile of the calibration transient showed three quarters of ngspice's time
in the PSP model's evaluation, once a device and iteration, and the
comparator's mirror was 316 of the circuit's devices, one a finger. The
mirror was redrawn in ten wide fingers a unit (design note "Comparator mirror
in wide fingers"), which took the extracted comparator from 428 to 192
devices. A pair of full calibration transients at tt, both with KLU and run
side by side, took 245 s against 345 s for the old netlist.

KLU in the transient decks took about an eighth more off in pairs of runs, but
the CI run of commit 6d504ed lost the function run at ss_cold to it (design
note "KLU in the whole-circuit transients"), so every deck stays on Sparse.

## Attempt 5: the order of the configurations

The four short configurations, the layout rules and the tests now run first,
side by side on all eight cores (crossings on three, comparator on two, the
rest on one each), and signoff/lna.toml runs after them alone on all eight.
In crossings the stability rows come first, and in lna the model bench's
planted fault, because their runs are the longest of their phase.

## Result

The CI run of commit cfa984f took 1629 s (27 minutes) on 8 cores: 287 s to
the end of the short group, 1156 s for lna's rows and 185 s for its planted
faults. Under eight runs at once a function run took 646 to 703 s and a
calibration sample 282 to 399 s, little less than at commit b2074a2, so most
of the gain came from the order of the configurations, which keeps every core
busy until lna's rows end. The five function runs and the ten calibration
samples remain about two thirds of lna's CPU time.

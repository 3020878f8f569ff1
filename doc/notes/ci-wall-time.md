# CI's wall time: three attempts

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

## What is left

The five function runs and the ten calibration samples take about two thirds
of the lna configuration's CPU time, and the fault phase cannot start before
the rows end. By an estimate from the same run's times, seven cores for lna and one for the
rest would leave the rest at about 28 minutes on its own core, so that split
gains little and was not run. The row stays
on the pending list with the figure of the CI run of commit b2074a2.

# Replica ratio 16.5 instead of 16

The first DC sweep of M1's current against the replica's (the same kind of
uncommitted deck) gave a ratio of 16.3
to 16.7 where 16.0 was meant, so M1 would have calibrated 2 to 4 percent high.

Cause: the replicas' rsil source resistors had been sized for an estimated Ls
of 0.5 nH plus wiring (12.5 ohm), while the tuned Ls is much smaller. The
replicas' sources then sat higher than M1's and carried less current.

Fix: the rsil resistors are sized as 16 times the DC resistance of the present
Ls (0.131 nH, 0.137 ohm), 2.2 ohm. A DC sweep of the whole bias chain over
all 64 codes at the five corners, with irep held 0.25 V below vdd (a deck run
outside the project and not committed), then gave ratios from 15.996 to
16.176, within 1.1 percent of 16. No source wiring is included yet, since
nothing is drawn. It is added when the layout gives it.

## Resized for the 0.051 nH Ls

The retuned core has an Ls of 0.051 nH (0.053 ohm at DC) and a separate
source strap to vss_ls, estimated at 0.016 ohm, so M1's source path is
0.069 ohm and both replicas need about 1.1 ohm. rsil has about 0.9 ohm of
contacts at w = 10 um, so a 10 um wide resistor at the kit's shortest length
(0.5 um) is used in both, at 1.25 ohm. A 20 um wide one of 1.86 um would give
1.10 ohm, but it does not fit the 14.4 um hole in bias_dac's well where the
diode replica sits, and the two replicas must keep the same resistor. The
0.15 ohm excess raises the replica's source by about 75 uV at 0.5 mA.

The resistor alone was run at DC with 1 mA forced through it (a deck outside
the project, not committed):

| Corner | Resistor corner, temperature | w = 10 um, l = 0.5 um | w = 20 um, l = 1.86 um |
|---|---|---|---|
| tt | typical, 27 C | 1.249 ohm | 1.100 ohm |
| ss_cold | wcs, -40 C | 1.030 ohm | 0.946 ohm |
| ff_hot | bcs, 85 C | 1.417 ohm | 1.192 ohm |

The replica_ratio testbench now stands in for M1's source with 0.069 ohm and
drives VG2 at 0.98 of vdd. On the schematic, the 0.5 um resistor gives
ratio errors of 0.683, 0.695 and 0.710 percent at tt, ss_cold and ff_hot,
against 0.636, 0.667 and 0.645 percent with the 20 um one, so the excess costs
under 0.07 percent of current. `signoff run signoff/replica.toml` gives the
same three figures on the extraction (limit 1.5 percent), with DRC and LVS
clean, and `signoff run signoff/bias_dac.toml` passes with a largest step of
1.016 LSB.

## Ls at 0.037 nH

The exposed pad's tuning took Ls to 0.037 nH (0.039 ohm at DC), so M1's source
path is 0.055 ohm with its strap and the aim for both replicas is 0.87 ohm.
The shortest rsil stays, 0.38 ohm over the aim, which raises the replica's
source by about 190 uV at 0.5 mA, about 0.2 percent of current. The
replica_ratio testbench now stands in for M1's source with 0.055 ohm. With
it, `signoff sim signoff/replica.toml replica_ratio` gives 0.75 to 0.78
percent at tt, ss_cold and ff_hot, and `signoff sim signoff/crossings.toml
replica_ratio` 0.81 to 1.20 percent at the three crossings (extracted
replica, commit 11a8f25 with the stand-in changed), within 1.5 percent. The
drawn RF core settles the replica's source once (DR14) and takes this
resistor with it.

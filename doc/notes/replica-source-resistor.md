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

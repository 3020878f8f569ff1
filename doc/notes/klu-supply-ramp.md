# KLU in the whole-circuit transients

ngspice's KLU solver ran the calibration transient about an eighth faster than
Sparse in pairs of runs at tt, with figures equal to three or more digits, so
the function, calibration, linearity and comparator_offset decks were set to
`.options klu`. The clean-clone CI run of commit 6d504ed then lost the function
run at ss_cold: ngspice stopped at 156 ns, inside the 0.2 us supply ramp, with
"Timestep too small" on node vss_ls. The other transient runs of that CI run
(the ten calibration samples at tt, linearity at tt and the trip-point
bisections at every corner and crossing) ended normally.

Cause: the failing deck, cut to 0.4 us, failed the same way with KLU alone
added and ran past the ramp to 0.4 us with Sparse, so the solver's pivoting
decided it. M1's source return (vss_ls) is tied to ground only by its 0.1 nH
bond, and the supplies' first 200 ns set the whole circuit in motion at once.

Fix: every deck is back on Sparse, ngspice's default here. A stability sweep
had also run several times slower with KLU in a trial, so no deck uses it.

# Comparator trip search and aborted transients

In an early run of benches/blocks/comparator_offset.sp with only the kickback
capacitors mismatched, one sample reported a 5 mV offset while the other nine
read 0.1 mV. Two of its transients had stopped with 'timestep too small' at the
strobe (method=gear, reltol=1e-4). The FIND measure then failed, the decision
was taken from a stale value, and the bisection moved the wrong way for the
rest of the search.

The search now checks that each transient reached its end. A short run is
repeated once with method=trap, and a search in which a run still stops short
prints trip_search_failed = 1. The tt deck starts every figure at a failing
value and prints run_complete for the same reason, because measures over a
window past the end of a short run read 0 instead of failing. No search
failed in the 30 samples run since. The offset figures of the first design in
comparator-offset.md came from the earlier search and may contain such a run.

The block testbenches named here were removed with the iref steering, when iref moved onto a PMOS reference diode that stays on (bias-reference.md). The comparator's trip point is now measured by benches/comparator_offset.sp in its own configuration.

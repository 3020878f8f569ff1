# VG1 still settling at the decision at ss_cold

The function bench's record of the CI run of commit b2074a2 gives VG1's
remaining settling error at bit 4's decision as 1.98 half LSBs at ss_cold,
0.85 at ss_hot and 0.42 at tt. The other bits are smaller (0.97 half LSBs for
bit 3 at ss_cold).

Cause: RB charges Cgs1 and, through Lg and L1, the input DC block. The retuned
input network has a 7.6 pF DC block in place of 4.5 pF, so VG1's time constant
grew from 57 to 92 ns at tt and from 89 to 144 ns at ss_cold (fitted to VG1's
decay after each trial in the same record). The 400 ns between a trial and its
strobe are then 2.8 time constants at ss_cold.

Effect: a bit decided before VG1 settles can leave the search one code from an
ideal one. The current error after calibration at ss_cold is 1.20 percent in
the same run, within its 8 percent.

A longer wait does not fit. cal_fsm spends two edges in the reset
synchroniser and one in START before the first trial, so done comes on the
34th edge after reset release with WAIT = 3 (2 + 1 + 6 x 5 + 1). WAIT = 4
gives 40 edges, which leaves the 40-cycle settle row no cycle to spare. A
smaller RB adds its own noise at the input.

Fix: RB is bypassed by a PMOS switch in bias_dac while bits 5 to 2 are tried,
and the switch opens as bit 1's trial is set. The design note "Bypass of RB
during the search" gives the switch and the settling figures after the fix.

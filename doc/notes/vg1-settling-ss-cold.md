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

Fix not taken yet: a smaller RB (rhigh) or a longer wait (WAIT = 4 still
calibrates within 40 cycles: 2 + 6 x 6 + 1 = 39), each with its own cost in
noise or in the settling row's margin. It stays on the pending list.

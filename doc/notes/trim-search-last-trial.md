# Trim search left at its last trial

The first version of the model bench stopped with an error at ff_hot under a
trial fault: the table's row at the trimmed code (18) gave 0.027 dB less S21 at
2.44 GHz than the trim deck's calibrated state, and M1's current differed by
0.6 percent, one LSB.

Cause: the search loop sets the bit sources from each trial. When the last
trial (bit 0) is rejected, the code keeps bit 0 low but the source still holds
it high, so a deck that only switches the half cell and cal_en after the loop
simulates code + 1. It shows only at corners whose code ends in a 0 bit. In the
nominal circuit that is ss_cold (48) and ff_hot (18).

Fix: the model bench sets all six bits again from the final code before the
calibrated state. The table check that caught it (the row at the trimmed code
must repeat the calibrated state to 0.01 dB) stays in the bench. The sparam, noise, drift and linearity
benches had the same loop, and now set bit 0 again from the final code before
their calibrated state (commit eb25ab9). Their figures at ss_cold and ff_hot
before that commit were taken one code up, about 0.02 dB of S21.

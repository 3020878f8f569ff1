# The current at the reset code read before M2's gate had settled

After C3 grew to 101 pF with the exposed pad's tuning, the function bench in
the CI run of commit 9eeceb4 printed an error at the reset code of 18.9 percent
at tt and 65.7 percent at ss_cold, against 6.8 and 36.0 percent in the CI run
of commit cfa984f. The calibrated current was unchanged (0.92 percent at tt).

Cause: R2 (5 kohm) charges C3 from VG2's divider, so M2's gate rose with a time
constant of 0.5 us after the supply ramp, and M1 had not reached its current at
the reset code 0.6 us later, when the figure is read. The earlier figures were
partly the same settling, with 72 pF and 0.36 us.

Fix: R2 is 2 kohm, which takes the time constant to 0.2 us. C3 is 0.3 ohm at
5.2 GHz, so the gate loop does not see the change. The function bench at tt
(`signoff sim signoff/lna.toml function --corner tt`, commit 508749f with R2
changed) then gave 1.45 percent at the reset code and 0.95 percent after
calibration.

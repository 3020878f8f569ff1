# The current at the reset code read before M2's gate had settled

After C3 grew to 101 pF with the exposed pad's tuning, the function bench in
the CI run of commit 9eeceb4 printed an error at the reset code of 18.9 percent
at tt and 65.7 percent at ss_cold, against 6.8 and 36.0 percent in the CI run
of commit cfa984f. The calibrated current was unchanged (0.92 percent at tt).

Cause: R2 charges C3 from VG2's divider, so M2's gate rises slowly after the
supply ramp, and M1 has not reached its current at the reset code 0.6 us
later, when the figure is read. From the netlist values, R2 at 5 kohm and
the divider's 1.2 kohm give C3 a time constant of about 0.6 us. The earlier
figures were partly the same settling, with 72 pF.

Change: R2 is 2 kohm, which takes that time constant to about 0.3 us. C3 is
0.3 ohm at 5.2 GHz, so the gate loop does not see the change. The function
bench at tt (`signoff sim signoff/lna.toml function --corner tt`, commit
508749f with R2 changed) then gave 1.45 percent at reset release and 0.95
percent after calibration, and the CI run of commit a80e5cd gave 18.4 percent
at reset release at ss_cold.

The change shortens the settling but does not end it before the release.
M2's gate, and with it M1's current at the reset code, is still rising when
rst_n is released, so the printed figure is the error at reset release and not
that of the reset code, and the datasheet names it so. The calibration does
not depend on it. The search compares the replica, whose cascode gates take
VG2 from the divider directly, and M1's current after calibration is read
once it has settled.

# Calibration railed at code 63 at ss_cold

The sparam bench's trim search ended on code 63 at ss_cold (1.08 V, -40 C),
although a DC sweep of M1's current against the code put 8 mA near code 56.

Cause: the replica's PMOS enable switch (20 um by 0.13 um) had only about
0.8 V of source-gate voltage at ss_cold, where the PMOS threshold is highest.
It dropped about 0.5 V at 500 uA, so the replica's cascode left saturation and
the replica ran below 1/16 of M1's current. The comparator then saw too little
current at every code.

Fix: the switch is 96 um wide in 12 fingers. Its drop is under 0.1 V at
ss_cold, and the search ends on code 56 there, as the DC sweep predicts.

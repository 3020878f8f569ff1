# K below 1 at the highest codes

The stability bench at tt found K = 0.32 at 12 GHz at code 63 (about 14 mA),
while the typical code (8 mA) had K = 1.6. The least mu fell to 0.989 near
13 GHz.

Cause: with M2 widened to 64 fingers of 6.4 um, L3 = 0.31 nH resonated with
Cgs2 near 12.7 GHz. Close to that resonance the cascode's input resistance
turns negative, and more so as the current, and with it gm2, rises with the
code. The core had been tuned at the typical current only.

Fix: L3 is 0.2 nH, which puts the resonance near 16 GHz. The stability bench
(`signoff sim` at tt and ff_cold, schematic) then gave K of 1.46 at tt and
1.24 at ff_cold, both at code 63. In CI's signoff run the least conductance at
M2's source where its susceptance crosses zero stays above 24 mS up to 40 GHz
at every corner. S21 at 5.2 GHz fell by about 0.2 dB. A damping resistor in
series with L3 was tried as well, in a tuning deck outside the project, and
was dropped because it cost more input match than it gained in K.

The tuning script of that time was not kept. The same nodal solve and
coordinate search is now `make tune`, which gives the present figures on the
present core (the note "The exposed pad and the gate loop").

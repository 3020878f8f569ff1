# Gain at 2.44 GHz fell by 5 dB at ss_hot

With the core tuned at the typical corner alone, the sparam bench
(`signoff sim` at each corner, schematic) gave S21 at 2.44 GHz of 14.8 dB at
tt and 6.7 dB at ss_hot.

Cause: the output network's lower resonance was narrow, and cap_cmim is
10 percent larger at the wcs corner, which moved it below the band.

Fix: the passives were tuned again against tt, ss_hot and ff_cold together, in
a tuning deck outside the project, maximising the least S21 of the three with
S11 held below -11.5 dB at each. The output notch coil is now the longest
allowed (5 nH), which loads the drain least at both bands. The least S21 over
the five corners in CI's signoff run at commit 79a37f8 is 10.3 dB (ss_hot, 5.2 GHz, schematic).

The tuning script of that time was not kept. The same nodal solve and
coordinate search is now `make tune`, which gives the present figures on the
present core (the note "The exposed pad and the gate loop").

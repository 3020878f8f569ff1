# S21 at 5.2 GHz at ss with bcs passives

At the crossing of slow devices with bcs passives (1.08 V, 85 C), S21 at
5.2 GHz stayed near 10 dB after C3 became an RF ground, while every locked
corner had at least 10.6 dB.

Cause: bcs caps are 10 percent small, so both matches move up in frequency
(S21 peaks near 5.3 GHz there, at 10.2 dB), and the slow devices at 85 C have the least
gain. The two detunings add, where at ss_hot and ff_hot only one of them acts.

Attempts, each run with the sparam deck at the calibrated code of every corner
(schematic, a tuning script outside the project):

| Attempt | Change | S21 at 5.2 GHz at ss_bcs | What it cost |
|---|---|---|---|
| 1 | C3 from 2 to 30 pF, nothing else | 9.98 dB | S11 at 5.2 GHz -9.57 dB there, -9.97 dB at ff_hot |
| 2 | input match, Ls, L3, C5 and the output tap searched over the locked corners and ff at 1.08 V | 10.03 dB | L3 at 0.183 nH puts its resonance below 15 GHz; with L3 at 0.16 nH, 9.97 dB |
| 3 | the same search with ss_bcs included and L3 fixed at 0.16 nH, stopped after three steps | 10.05 dB | S21 at 2.44 GHz at ss_hot fell from 11.08 to 10.74 dB |
| 4 | attempt 3 continued over all five corners and the three crossings, Cin, Ls, Ld, L4 and the output tap moved | 10.33 dB | S21 at ss_hot fell to 10.63 dB at 2.44 GHz and 10.50 dB at 5.2 GHz |
| 5 | attempt 4 broke the bound of 5 nH on every coil in haltrim-lna architecture, section Blocks (the coil model has no self-resonance) with L4 at 5.25 nH; L4 back to 5 nH, then Ld, C5, C4 and the output tap searched against ss_hot and ss_bcs | 10.20 dB | S21 at 2.44 GHz at ss_hot 10.22 dB, 5.2 GHz there 10.62 dB |

Attempt 5 ran the sparam deck by `signoff sim` at ss_hot (signoff/lna.toml) and
at ss_bcs (signoff/crossings.toml), one corner a run, schematic core with
the drawn blocks from their extractions, from a
coordinate search outside the project. C4 sets the trade: at 16.55 um S21 at
2.44 GHz at ss_hot was 11.50 dB and S21 at 5.2 GHz at ss_bcs 9.94 dB, at
17.21 um 9.40 and 10.32 dB. Ld at 2.925 to 3.045 nH, C5 at 6.4 to 7.2 um and the
output tap at 16.5 to 17.5 um each lowered the lesser of the two.

Fix: the design takes attempt 5, the balance of the two corners with L4 at the
coil bound: C4 of 16.96 um, C5 of 6.8 um, Ld 2.985 nH and the 0.44 pF tap. In the
CI run at commit 4d73159 the least S21 over the corners and crossings is
10.20 dB (ss_bcs, 5.2 GHz), 0.2 dB above the rows' limit against attempt 4's
0.33 dB, and the two-tone gain of the function bench at ss_hot is 10.10 dB.
The coil model stays inside its range.

The tuning script of that time was not kept. The same nodal solve and
coordinate search is now `make tune`, which gives the present figures on the
present core (the note "The exposed pad and the gate loop").

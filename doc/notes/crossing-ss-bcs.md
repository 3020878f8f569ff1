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

Fix: the design takes attempt 4, which meets every row at every corner and
crossing with at least 0.33 dB of S21 to spare, in place of more margin at the
locked corners alone.

# M1 finger length

M1's finger is 0.25 um long. The choice weighs the mismatch of the 1:16
sensing replica, which the calibration cannot remove, against the transit
frequency that sets the gain at 5.2 GHz.

The table was printed by `python3 tools/finger_length.py build/gmid` from the
typical gm/ID tables of `make gmid`, for M1 at 8 mA in 128 um of width (64
fingers of 2 um). The replica sigma combines the kit's threshold mismatch
(3.9 mV um), its mobility term (0.5 % um), its 2 nm length sigma on each of the
four replica instances and M1's own share.

| L (um) | VGS (V) | gm/ID (1/V) | fT (GHz) | replica sigma (%) | 3 sigma (%) |
|---|---|---|---|---|---|
| 0.13 | 0.748 | 6.55 | 48.2 | 2.75 | 8.24 |
| 0.18 | 0.708 | 6.04 | 33.7 | 2.15 | 6.44 |
| 0.25 | 0.694 | 5.46 | 22.6 | 1.65 | 4.94 |
| 0.30 | 0.697 | 5.14 | 18.0 | 1.42 | 4.25 |

The current error limit is 8 percent after calibration. Besides the replica,
the current-error budget (haltrim-lna architecture, section Budgets) gives the comparator offset (1.4 percent at 3 sigma), half an LSB (1.3 percent at tt)
and the systematic terms of the Ls drop and the replica's cascode (1.2 percent)
use up part of it.
At 0.13 um the replica alone exceeds the limit. Adding the other terms to the
table's replica figure (random terms in quadrature, systematic ones on top)
gives an estimate of about 7.9 percent at 0.18 um, which leaves nothing for
the corners, and about 6.4 percent at 0.25 um. The calibration bench's ten
mismatch samples at 0.25 um gave 2.44 percent at worst in CI's signoff run.

The price is transit frequency. At 0.25 um, fT at M1's current density is
22.6 GHz against 33.7 GHz at 0.18 um, so the input stage's transconductance at
5.2 GHz is about a third lower. The finger is kept narrow (2 um) to hold M1's
current density high, which recovers part of that fT.

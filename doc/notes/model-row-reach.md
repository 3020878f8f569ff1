# How far the model row can move

The model bench compares the Verilog-A model at the code of an ideal search with
the transistors at the code of their own trim search. Both read the same table
state (half cell on, replica off), so their S21 differs only through the code,
and M1's current spans only the DAC's range, a ratio of 1.40 to 1.42 from code 0
to 63. In the every-code tables of the yield run S21 moves by 0.47 to 1.20 dB
over the whole range, and by 0.43 to 0.76 dB from the nominal code to the
farther rail. A slip that only drives the trim search to a rail therefore stays
under the 1 dB limit at every corner.

Circuit slips were tried on the model bench in a scratch copy, at one to four
corners each (S21 error at 2.44 and 5.2 GHz):

| Slip in lna_core | Corner | Error |
|---|---|---|
| M2 instances 6.4 um wide in place of 25.6 um | tt | 0.04 dB, 0.01 dB |
| M1 instances 2 um wide in place of 8 um | tt, ff_hot | 0.71, 0.75 dB; 1.02, 1.06 dB |
| M1 at 2.5 um in place of 0.25 um | ff_hot | 0.78, 0.92 dB |
| M1 as sg13_hv_nmos | tt | 0.70, 0.71 dB |
| M1 at 0.13 um in place of 0.25 um | tt, ss_cold, ff_hot, ff_cold | 1.03, 0.99; 0.46, 0.45; 0.64, 0.59; 1.65, 1.56 dB |

Each slip moves M1 away from the replica, and the trim search stays near its
nominal code while the ideal search moves far from it, mostly to a rail. Only
the shorter M1 also makes S21 depend steeply enough on M1's current to pass the
limit with margin, at ff_cold. The planted fault (tests/faults/m1_length.patch)
is that slip, and it fails the 2.44 GHz row at tt and ff_cold.

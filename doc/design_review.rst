Design review findings
======================

The plan was reviewed before any circuit was drawn, and again later from the
plan and the specification alone. Each finding below names the case that
fails, how severe it is, what was changed and which bench or run covers it in
this project. A bench named here runs in CI through ``signoff run``, unless the
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The DAC range was set as if the diode replica ran at the same drain
       voltage as M1. It runs at VDS = VGS1 while M1 and the sensing replica
       sit at VG2 - VGS2, so the search railed at code 63 at ss_cold and at
       code 0 at ff_hot.
     - high
     - The base cell and the LSB are sized from the operating points of the
       diode and the sensing replica at all five corners. The final code is
       printed and held at least 3 codes from either rail.
     - function (``code``, ``code_margin`` row, ``i_error_pct``) at every
       corner
   * - DR2
     - The DC resistance of Ls (1.04 ohm per nH in the coil model) lifts M1's
       source by a few millivolts, so M1 runs 3 to 5 percent below 16 times
       the replica.
     - high
     - Both replicas carry 16 times that resistance in rsil in their sources.
     - function ``i_error_pct`` at every corner, calibration mismatch row
   * - DR3
     - Opening the iref switch against the 500 uA sink drives the pin towards
       -500 V, and an NMOS switch turns back on below about -0.5 V.
     - high
     - iref is steered, never opened. An NMOS holds the pin at vss while
       cal_en is low, and it closes before the series switch opens. Benches
       ramp the sink with vdd.
     - function ``iref_min_v`` (``iref_pin_min`` row, at least -0.1 V) and
       ``power_mw`` with the sink on. While vdd is below about 0.5 V the pin
       still falls below -0.1 V (the comparator's ramp testbench), which is
       listed as open.
   * - DR4
     - The random terms were undercounted once the kit's length mismatch, the
       mobility term and the comparator loads were added (8.8 percent at
       3 sigma).
     - high
     - The sensing replica has four unit instances, the comparator loads are
       at least 100 um^2 each and M1's finger length is 0.25 um.
     - calibration mismatch row (10 fixed seeds)
   * - DR5
     - .noise runs at the corner temperature, so a 50 ohm source at 358 K
       reads the noise figure wrong, in opposite directions at hot and cold.
     - medium
     - The noise figure is taken at T0 = 290 K. The bench's source and load
       resistors are noiseless and the reduction adds the source's noise at
       290 K, because a resistor's own temperature parameter did not hold it
       at 290 K in this ngspice.
     - tests of the reduction on attenuator decks at 27 C and 85 C, noise
       at every corner
   * - DR6
     - The CPU time of the first plan was about twice CI's aim on two cores.
     - medium
     - Corner calibration figures come from the function bench, the
       calibration bench runs only the mismatch samples, and linearity runs
       at tt only.
     - CI's wall time, recorded in the README
   * - DR7
     - The sensing replica's drain sits below M2's drain, so DIBL moves its
       cascode source and M1 ends 0.4 to 1 percent off.
     - medium
     - Budgeted at 0.7 percent.
     - function ``i_error_pct``
   * - R1
     - L3 and Cgs2 can form a Colpitts loop at M2's source above 20 GHz,
       beyond the 12 GHz reach of the K row, at a code that the transient
       benches never visit.
     - high
     - The stability bench also sweeps the driving-point admittance at M2's
       source from 0.1 to 40 GHz at every code and half state. Its least
       conductance where the susceptance crosses zero is a row of its own.
       L3 is 0.2 nH, which puts its resonance with Cgs2 near 16 GHz.
     - stability (``cascode_loop`` row)
   * - R2
     - K above 1 alone passes a two-port whose port resistances are both
       negative, since Rollett's test also needs the determinant below 1.
     - high
     - The stability bench computes mu at every state and frequency up to
       20 GHz, held above 1 as a row, and prints the largest determinant.
     - stability (``mu_min`` row)
   * - R3
     - The DAC reference follows vdd, so a supply or temperature change after
       calibration moves M1's current with no new calibration.
     - high
     - Not fixed yet. A DC run of the whole bias chain at tt confirmed it:
       calibrated at 1.32 V (code 13), M1 falls to 5.3 mA at 1.08 V, and
       calibrated at 1.08 V (code 37), it rises to 12.0 mA at 1.32 V. Between
       -40 C and 85 C the move is about 5 percent. It needs a
       supply-independent DAC reference and a bench that calibrates at one
       end of the ranges and measures at the other.
     - listed as open in the project's pending list

Design review findings
======================

The plan was reviewed before any circuit was drawn, again later from the
plan and the specification alone, and once more after the first circuit (V1 to
V6, DR8 to DR11), after the signed-off circuit (P1 to P8, DR12 to DR16) and
after the review of the core in its application circuit (P9 to P12, N1 and
Q1 to Q5). T1 was found by the model bench's own table check. Each finding below names the case that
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
     - iref is never opened or steered. It feeds the PMOS reference diode,
       which stays on (see V1). The benches' sink is a kit NMOS mirror (V4).
     - function ``iref_min_v`` (``iref_pin_min`` row, at least -0.1 V over
       the whole run, ramp included) at every corner
   * - DR4
     - The random terms were undercounted once the kit's length mismatch, the
       mobility term and the comparator loads were added (8.8 percent at
       3 sigma).
     - high
     - The sensing replica has four unit instances, the comparator loads are
       at least 100 um^2 each and M1's finger length is 0.25 um.
     - calibration mismatch row (10 fixed seeds), and the model's 1000-draw
       yield at every corner (``make model-yield``, outside CI, its table in
       the documentation)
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
       at tt only. Later, the stability sweep took M2's source impedance from
       a third port of its S-parameter sweep and set the code with alter in
       place of a reparse, which cut its runs to about a quarter, and the
       benches start longest first.
     - CI's wall time, recorded in the datasheet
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
     - Fixed by V1.
     - drift (``drift_s21`` row, ``drift_current`` printed) at every corner
   * - V1
     - Calibrated at 1.32 V, M1 fell from 8 to 5.3 mA at 1.08 V with the code
       frozen, because the DAC reference was (vdd - VSG)/R.
     - high
     - iref enters a PMOS reference diode that stays on, and every DAC cell
       mirrors it. The base cell is 0.86 of iref, the LSB 0.64 percent and
       the full code 1.26 of iref, from the operating points at the five
       corners and the crossings.
     - drift (``drift_s21`` row) at every corner and at the crossings;
       function ``code_margin`` row
   * - V2
     - S21 at 5.2 GHz was 10.29 dB at ss_hot and 9.65 dB at ff, 85 C,
       1.08 V, and L3 added only 0.37 dB there.
     - high
     - See DR10 and DR11. The least S21 at 5.2 GHz is now 10.62 dB over
       the locked corners and 10.20 dB at the crossings, short of the 11 dB
       aim, as the datasheet states.
     - sparam (``s21_5g2`` row; ``l3_gain_2g44_db`` and ``l3_gain_5g2_db``
       printed); crossings configuration at ff, 85 C, 1.08 V
   * - V3
     - The stability bench swept every code with cal_en low only, while the
       search runs with cal_en high and the replica and comparator on.
     - medium
     - The 64 half-off states are swept with cal_en high and strobe low, the
       64 half-on states with cal_en low. A missing state fails the reduction.
     - stability (``k_min``, ``mu_min``, ``cascode_loop`` rows); tests of the
       reduction
   * - V4
     - The ideal sink ramped with vdd pulled the iref pin to -0.43 V (tt) and
       -0.64 V (ss_cold) while vdd was below 0.5 V, which no real sink does.
     - medium
     - Every bench's reference is a cascoded kit NMOS mirror fed by an ideal
       current, with its 1 Mohm. A plain mirror was tried first and gave 16 to
       22 percent more current at the pin's voltage than at its diode.
     - function ``iref_pin_min`` row over the whole run
   * - V5
     - The crossings of the specification's ranges were not run, and ff at
       85 C and 1.08 V missed S21 at 5.2 GHz.
     - medium
     - A configuration of its own (ss with bcs passives, ff with wcs
       passives, ff at 85 C and 1.08 V) runs the short benches with the
       specification's rows, and ``make crossings`` writes its table.
     - ``signoff run`` of the crossings configuration in CI; the crossings
       table in the documentation
   * - V6
     - S21 fell 2 dB across 2.400 to 2.4835 GHz at tt, and S22 at 2.44 GHz was
       -2 to -5 dB.
     - low
     - The sparam bench prints the least S21 and the greatest S11 over both
       WLAN bands and S22 at both centres. They are not rows.
     - sparam (printed), README
   * - DR8
     - A PMOS copy of iref into an NMOS mirror leaves the copy in triode at
       1.08 V and ss_cold, so M1 would calibrate 10 to 15 percent low.
     - high
     - The copy sources its current into the sense node, where the replica
       sinks its own, and only the difference flows in a 1 kohm resistor to a
       level of 0.75 vdd. The copy has 435 um of width against the diode's 422
       for its smaller VSD.
     - comparator configuration (``comparator_offset`` row within 2 percent
       at tt, ss_cold and ff_hot, on the extraction), function
       ``i_error_pct`` at every corner, calibration mismatch row
   * - DR9
     - The DAC cells' VSD and M1's VDS (VG2 = 0.95 vdd) still move with vdd
       after calibration, below a case that already gave 9.65 dB.
     - high
     - Bounded, not removed. The DAC cells are 1 um long. C3 became an RF
       ground, which gave about 1 dB in both bands. The drift bench prints VG2
       and M1's VDS at every combination.
     - drift (``drift_s21`` row, ``drift_current`` printed) at every corner
   * - DR10
     - C3 = 2 pF in series with L3 left a capacitive gate branch in both
       bands, so the boost factor was below 1.
     - high
     - C3 became an RF ground of 30 pF, and 72 pF with the feeds (P1). The
       input match, Ls, the output tap and C5 were tuned again over the
       corners. A planted fault (Ls entered at ten times its value) checks
       that the sparam bench catches a slip in the core.
     - sparam (``s21_5g2`` row and its planted fault), stability
   * - DR11
     - With the L3 and Cgs2 resonance at 15 GHz or above, the boost at
       5.2 GHz is at most about 1 dB.
     - medium
     - L3 was 0.16 nH (resonance near 15.5 GHz). Larger values gave more gain
       but K fell below 1 at code 63 with cal_en high. With the gate loop's
       wiring counted it is 0.085 nH with damping (DR12).
     - sparam (L3 enhancement printed), stability rows at every corner
   * - T1
     - The trim searches of the sparam, noise, drift and linearity benches
       left bit 0 at its last trial when that trial was rejected, so their
       calibrated state ran one code up wherever the final code is even
       (ss_cold and ff_hot).
     - low
     - Bit 0 is set again from the final code before the calibrated state.
     - model bench, whose table row at the trimmed code must repeat the
       calibrated state within 0.01 dB at every corner

   * - P1
     - No decoupling on vdd_rf. With each supply through 1 nH and 0.1 ohm and
       the ground through 0.1 nH, S21 at ss_hot fell from 10.19 and 10.60 dB
       to 7.64 and 9.84 dB.
     - high
     - Every RF bench feeds the chip through one application-circuit include.
       vdd_rf has 100 pF bare and 50 pF through 6.5 ohm at the top of Ld, and
       vdd 20 pF bare and 20 pF through 10 ohm. Ls was sized again with the
       feeds in place. A planted fault enters the bare capacitor at a tenth.
     - sparam, noise, stability, function, calibration, drift, linearity,
       trim range, crossings and the model's block runs, all through the
       application circuit; the planted fault on ``s21_2g44``
   * - P2
     - The margins left at ss_hot (0.22 and 0.62 dB) were thinner than what
       50 pH more under Ls and 50 fF more at M2's drain take away.
     - high
     - The three wiring inductances (M1's source, M2's gate loop, M2's drain)
       are explicit 50 pH elements in the core. The 11 dB aims were tried
       three times and are not met (best 10.99 and 10.24 dB). The upper
       band's least S21 is a row of its own.
     - sparam (``s21_band_5g`` row), the design note on the gain aims,
       pending list
   * - P3
     - K at code 63 with cal_en high fell to 0.70 at ss, -40 C, 1.2 V with
       50 pH more in L3, and the stability crossings never ran cold at the
       upper supply.
     - high
     - L3 is 0.085 nH with 8.5 ohm of damping in its branch. The stability
       bench runs with the gate loop's wiring at twice its estimate. Rows of
       the project's own cover ss_cold and ff_cold at 1.2 and 1.32 V.
     - stability (``k_min``, ``mu_min``, ``cascode_loop`` and their
       ``_cold_supply`` rows)
   * - P4
     - The trim's range was sized without mismatch at the corners. The full
       code gave 1.10 of the need at ss_cold, and the model's draws reached
       code 0 at ff_cold.
     - medium
     - bias_dac's base cell and LSB were sized again for 4 sigma of the
       need's spread (see DR16).
     - trim range (``trim_code_margin`` and ``trim_current_error`` rows,
       10 mismatch samples at ss_cold, ff_cold and ff_hot)
   * - P5
     - The sensing replica is interdigitated with its own cascode, not with
       M1, so its ratio to M1 is never on a layout while M1 is undrawn.
     - medium
     - Not built yet. The RF core is drawn in a later revision.
     - pending list (``rf_core``)
   * - P6
     - The lower band peaked at 2.15 to 2.3 GHz at every corner, so S21 at
       2.44 GHz spread 8.4 dB over the corners.
     - low
     - The output network was tuned again with the feeds. The lower band now
       peaks near 2.38 GHz at tt. Centring it on 2.44 GHz cost the crossing of
       ss with bcs passives its 10 dB at 5.2 GHz, so it was not taken.
     - CI prints the spread of S21 at both centres over the corners and the
       worst S22 (``tools/spread.py``); pending list
   * - P7
     - The comparator's offset bench drove the replica side from an ideal
       source, the replicas' source resistors followed an old Ls, the FSM's
       bridge drove the full vdd during the ramp, cmp was unloaded in two
       benches and mu's least value was printed too short.
     - low
     - The offset bench feeds the replica side through the replica's own
       output resistance. The FSM's outputs reach the pins through kit
       buffers on the ramping logic rail, and cmp enters the logic through a
       kit buffer. mu is printed to six significant figures. The calibration
       bench prints VG1's remaining settling error at each bit's decision.
     - comparator configuration, function, calibration, stability, the
       d_cosim link test
   * - P8
     - The ground bond was common to the input loop and the output's return,
       which gave K = 0.78 at 12 GHz at ss_hot with the feeds and the
       decoupling.
     - high
     - M1's source returns on a pin of its own (vss_ls) through its own
       0.1 nH, counted in the degeneration. The gate loop's remaining path
       through the common bond is damped by the resistor in L3's branch.
     - stability at every corner and code with the application circuit
   * - DR12
     - The gate loop's 50 pH added to L3's 0.16 nH gives the 0.21 nH that
       broke K, and twice the estimate 0.26 nH.
     - high
     - L3 is 0.085 nH, so L3 and twice the wiring make 0.185 nH, with 8.5 ohm
       of damping in the branch.
     - stability rows, gate loop's wiring at 100 pH; sparam L3 enhancement
       printed
   * - DR13
     - Damping the feed's resonance to a Q near 1 puts several ohms in series
       with Ld and costs 2 to 4 dB at 2.44 GHz.
     - medium
     - Two thirds of the decoupling are bare, so the supply's real part is
       0.066 ohm at 2.44 GHz and 0.014 ohm at 5.2 GHz, with a Q of 4.0 at the
       feed's resonance near 0.44 GHz.
     - sparam and stability with the application circuit; the design note on
       the supply feeds
   * - DR14
     - A replica on M1's source strap that keeps its 16 times resistor counts
       the Ls drop twice.
     - medium
     - Settled with the drawn core in a later revision.
     - pending list (``rf_core``)
   * - DR15
     - The CPU time of the revision is 220 to 250 minutes, over CI's 30
       minutes on 8 cores.
     - medium
     - The stability sweep runs on a log grid, the longest benches start
       first, and CI runs at most 8 simulations at once. Later the
       comparator's mirror was redrawn in ten wide fingers a unit, which took
       its extraction from 428 to 192 devices, and CI runs the short
       configurations before lna, each group on all cores.
     - CI's wall time, printed at its end
   * - DR16
     - The range was sized on the sensing replica and the comparator only.
       The need's sigma also holds the diode replica and the DAC cells, about
       2.7 percent.
     - low
     - The base cell and the LSB were sized for 4 sigma of that spread at
       every corner and crossing.
     - trim range rows; the design note on the DAC's trim range
   * - P9
     - The split ground met only at an ideal board node. With both groups of
       down bonds on one exposed pad, 20 pH from the pad to the board and
       k = 0.3 between the vss and vss_ls bonds, the stability bench at
       ff_cold gave K = 0.70 at 10 GHz, code 63, and mu 0.987, and the least
       S21 over 5.15 to 5.35 GHz at ss_hot fell to 9.82 dB.
     - high
     - The application circuit carries the pad and the coupling. A series RC
       at M2's gate (31 ohm, 0.59 pF) damps the ring of Cgs2 with the gate
       loop near 10 GHz, and the networks were tuned again with ``make tune``
       (design note on the exposed pad).
     - stability (``k_min``, ``mu_min``, ``cascode_loop``) at every corner and
       in the crossings, with the gate-loop wiring at twice its estimate;
       sparam and noise rows
   * - P10
     - At ss_cold bit 4 was decided with VG1 1.98 half LSBs from its final
       value. RB charges the 7.6 pF input DC block through Lg and L1 with a
       time constant of 144 ns, against 400 ns from a trial to its strobe.
       WAIT = 4 would take the 40-cycle row's last cycle (Q5).
     - medium
     - A PMOS switch in bias_dac bypasses RB while bits 5 to 2 are tried
       (Q2, Q3). VG1's remaining error at every bit's decision is a row of
       its own, at most 0.5 half LSB.
     - function (``vg1_settle`` row) at every corner, calibration
       (``vg1_settle_mismatch`` row, 10 mismatch samples); the design note
       "Bypass of RB during the search"
   * - P11
     - The input, output and gate networks were tuned by a nodal solve that
       was not in the project, so the sizes could not be reproduced and the
       drawn core could not be tuned again the same way.
     - medium
     - ``make tune`` runs the nodal solve at every corner and crossing: the
       rest of the circuit's admittance from ngspice at the calibrated code
       and at code 63, the tunable elements of lna_core stamped back from one
       table in the tool, S21, S11 and K, then a coordinate search from the
       committed values. It checks S21 against the sparam bench within
       0.1 dB and fails beyond it.
     - the tool's tests in ``make test`` (a series LC at and off resonance, a
       coil against ngspice, the worst over unequal corners in both orders,
       missing and garbled run files); the agreement that ``make tune``
       prints, 0.0002 dB at the five corners at commit 3c747ca (outside CI)
   * - P12
     - The trim-range rows run 10 mismatch samples. Over 40 samples the
       review of commit 5c53eee found a worst current error of 6.21 percent
       at ff_hot, against 3.23 percent over the rows' 10.
     - low
     - ``make trim-range-40`` runs the trim_range bench on 40 samples at
       ss_cold, ff_cold and ff_hot and records each corner's worst code
       margin and current error, beside the worst of the rows' 10 samples,
       in "Calibrated gain over mismatch (model)", section "Trim range over
       mismatch samples (transistors)". At commit a80e5cd the worst were
       15 codes from a rail (ff_cold) and 4.76 percent (ff_hot), against
       18 codes and 4.46 percent over the first 10.
     - ``make trim-range-40`` (outside CI) and its record
   * - N1
     - On a fresh clone with an empty HOME, ``make test`` stopped at "No
       module named pytest" and ``make function`` at "no file
       build/gds/bias_dac.gds". Only the CI script set the machine up.
     - medium
     - The Makefile makes build/venv with numpy, pytest and matplotlib
       behind a stamp file, runs every Python step in it and puts its bin
       first on PATH for the reductions that signoff starts. Every target
       that simulates builds the logic, the drawn blocks and the model
       first. CI lets the Makefile make the environment, and the README
       gives the two commands for a fresh machine.
     - ``make test`` and ``make function`` on a fresh clone with an empty
       HOME, outside CI (at commit c5683f7 464 tests passed in 129 s, and
       the function bench at tt met every row in 593 s); CI's
       ``make test``
   * - Q1
     - Seen from the two ground pins the package is a T network. The stress
       case (k = 0.5, 40 pH to the board, 90 pH shared) together with the
       gate-loop wiring at twice its estimate would set the damping and cost
       S21 at 5.2 GHz.
     - medium
     - The stress runs with the gate-loop wiring at its 50 pH estimate, one
       stress at a time, on every eighth code and code 63 after the
       stability bench's main sweep.
     - stability (``k_stress_min``) at every corner and in the crossings
   * - Q2
     - A bypass sized for a few nanoseconds needs over 100 um of PMOS and
       detunes the input match with its off capacitance. An NMOS driven from
       vdd has 0.38 to 0.48 V of gate drive at ss_cold with VG1 at 0.6 to
       0.7 V, and a PMOS with its well at vdd is weakest at ff_hot.
     - medium
     - One PMOS finger of 2 um by 0.13 um in a well of its own tied to VB,
       so it has no body effect and no junction bias. Its on-resistance is
       under 5 kohm at every corner, which settles bit 4 far inside the
       limit, and its off capacitance on VG1 is about 1.7 fF.
     - bypass (``bypass_ron`` row, extracted bias_dac) at every corner;
       sparam and noise rows with the switch open; bias_dac configuration
       (DRC, LVS, ``make rules``)
   * - Q3
     - With RB bypassed through the whole search, the drop of VG1's leakage
       on RB is no longer trimmed out.
     - low
     - cal_fsm opens the bypass on the edge that sets bit 1's trial, so bits
       1 and 0 settle through RB and the trim includes its drop. VG1 - VB in
       the calibrated state is printed.
     - function (``vg1_vb`` stretch row, ``current_error``); logic bench
       (``bypass`` at reset, at each bit and after done)
   * - Q4
     - The modes' wake-up figure used the old 4.5 pF block. With 7.7 pF, VG1
       from 0 V takes about 0.55 us at tt and 0.86 us at ss_cold through RB
       alone, against the 1 us aim, and a bypass tied to cal_en would be open
       at wake-up.
     - low
     - cal_fsm's bypass output is a register of its own, so that the enable
       mode can close the bypass for two cycles after rx_en takes effect. The
       enable mode is not built yet.
     - not built; signoff/pending lists it (wake_bypass)
   * - Q5
     - The plan and the VG1 note counted 39 cycles to done with WAIT = 4.
       cal_fsm spends one edge in START, so done comes on the 34th edge
       after reset release with WAIT = 3, and WAIT = 4 would give 40.
     - low
     - Figures corrected. WAIT stays at 3.
     - logic bench (longest search 34 cycles), function ``settle_cycles``
       row

The reviewers also worked these cases through the plan and found them sound.
Each now has a test or run of its own.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Covered by
   * - The 33-cycle calibration, the strobe, the SR latch and the order in
       which cmp is sampled
     - logic bench (``logic_failures`` row: 298 targets between and beyond
       the rails, final code within one of the ideal, done within 40 cycles,
       half and cal_en at their final levels) and its planted fault (the
       trial bit cleared on the wrong comparator sense); function
       ``settle_cycles`` row on transistors at every corner
   * - Reset in the middle of a search
     - logic bench (``logic_unknowns`` row: reset at eleven points of a
       search and one after done, no X or Z on any output from the first
       clock edge after reset)
   * - Power at tt
     - function ``power`` row
   * - Headroom at ss_cold and the comparator's sign at the first trial at
       ff_hot
     - function ``code_margin`` and ``i_error_pct`` at every corner

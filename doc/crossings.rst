Crossings
=========

The locked corners leave some crossings of the specification's process, supply,
temperature and passive ranges uncovered. Each of them is run here as a corner of
its own with the short benches and held to the rows below. Settings that a
crossing does not name are those of the nearest locked corner.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ff_lowv
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_cold_1v2
     - ss
     - 1.2
     - -40
     - wcs
   * - ss_cold_1v32
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_cold_1v2
     - ff
     - 1.2
     - -40
     - bcs

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 34 18 16 16 16 16 16 16

   * - Row
     - Limit
     - ss_bcs
     - ff_wcs
     - ff_lowv
     - ss_cold_1v2
     - ss_cold_1v32
     - ff_cold_1v2
   * - least Rollett K from 0.1 to 12 GHz over every DAC state, gate loop's wiring at twice its estimate
     - at least 1
     - not run
     - not run
     - not run
     - 1.34 , met
     - 1.29 , met
     - 1.34 , met
   * - least Edwards-Sinsky mu from 0.1 to 20 GHz over every DAC state (above 1)
     - at least 1
     - not run
     - not run
     - not run
     - 1.00 , met
     - 1.00 , met
     - 1.00 , met
   * - least Rollett K from 0.1 to 12 GHz in the package stress (40 pH to the board, k = 0.5), gate-loop wiring at its estimate, every eighth code and code 63 (Q1)
     - at least 1
     - not run
     - not run
     - not run
     - 1.08 , met
     - 1.02 , met
     - 1.03 , met
   * - least conductance at M2's source where its susceptance crosses zero, every DAC state
     - at least 0 mS
     - not run
     - not run
     - not run
     - 24.32 mS, met
     - 24.34 mS, met
     - 23.89 mS, met
   * - S21 at 2.44 GHz after calibration
     - at least 10 dB
     - 13.11 dB, met
     - 12.18 dB, met
     - 13.90 dB, met
     - not run
     - not run
     - not run
   * - S21 at 5.2 GHz after calibration
     - at least 10 dB
     - 10.19 dB, met
     - 11.62 dB, met
     - 10.75 dB, met
     - not run
     - not run
     - not run
   * - S11 at 2.44 GHz
     - at most -10 dB
     - -13.34 dB, met
     - -11.64 dB, met
     - -14.08 dB, met
     - not run
     - not run
     - not run
   * - S11 at 5.2 GHz
     - at most -10 dB
     - -10.50 dB, met
     - -12.28 dB, met
     - -11.10 dB, met
     - not run
     - not run
     - not run
   * - noise figure at 2.44 GHz, from .noise
     - at most 5 dB
     - 3.23 dB, met
     - 4.16 dB, met
     - 3.15 dB, met
     - not run
     - not run
     - not run
   * - noise figure at 5.2 GHz, from .noise
     - at most 5 dB
     - 3.62 dB, met
     - 3.02 dB, met
     - 3.41 dB, met
     - not run
     - not run
     - not run
   * - least S21 over 5.15 to 5.35 GHz after calibration
     - at least 10 dB
     - 10.07 dB, met
     - 11.07 dB, met
     - 10.65 dB, met
     - not run
     - not run
     - not run
   * - S22 at 2.44 GHz
     - printed
     - -3.73 dB, printed
     - -4.62 dB, printed
     - -3.96 dB, printed
     - not run
     - not run
     - not run
   * - S22 at 5.2 GHz
     - printed
     - -19.38 dB, printed
     - -9.54 dB, printed
     - -22.46 dB, printed
     - not run
     - not run
     - not run
   * - least S21 at both bands after calibration, code frozen, at 1.08 and 1.32 V and -40 and 85 C
     - at least 10 dB
     - 10.20 dB, met
     - 10.85 dB, met
     - 10.76 dB, met
     - not run
     - not run
     - not run
   * - largest change of M1's current from its calibrated value over the same four combinations
     - printed
     - 11.65 %, printed
     - 11.34 %, printed
     - 9.25 %, printed
     - not run
     - not run
     - not run
   * - largest step between adjacent codes, in mean steps
     - at most 1.5 LSB
     - 1.02 LSB, met
     - 1.00 LSB, met
     - 1.01 LSB, met
     - not run
     - not run
     - not run
   * - replica current against a sixteenth of M1's, same gate voltages
     - at most 1.5 %
     - 1.20 %, met
     - 0.81 %, met
     - 1.08 %, met
     - not run
     - not run
     - not run
   * - trip point of the replica current against the iref pin's current
     - from -2 to 2 %
     - -0.80 %, met
     - 1.07 %, met
     - 0.00 %, met
     - not run
     - not run
     - not run

Every row is met at every crossing.

The figures of ``dac_step``, ``replica_ratio`` come from the drawn block alone, from its capacitance-only extraction.
The figures of ``k_min_cold``, ``mu_min_cold``, ``k_stress_cold``, ``cascode_loop_cold``, ``s21_2g44``, ``s21_5g2``, ``s11_2g44``, ``s11_5g2``, ``nf_2g44``, ``nf_5g2``, ``s21_band_5g``, ``s22_2g44``, ``s22_5g2``, ``drift_s21``, ``drift_current``, ``comparator_offset`` come from the schematic of the core, the coils and the VG2 divider (transistors, the kit's passive devices, estimated wire loads and the lumped coil model) with the drawn blocks from their configured extractions.

Made by ``make crossings`` (``signoff run signoff/crossings.toml``, which ended SIGNOFF PASS) at commit 9e54b1a.
This file is written by tools/crossings_table.py from that run's values and is not edited by hand.

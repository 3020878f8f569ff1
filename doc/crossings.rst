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

.. list-table:: Figures at the crossings
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row
     - Limit
     - ss_bcs
     - ff_wcs
     - ff_lowv
   * - S21 at 2.44 GHz after calibration
     - at least 10 dB
     - 15.24 dB, met
     - 11.52 dB, met
     - 15.95 dB, met
   * - S21 at 5.2 GHz after calibration
     - at least 10 dB
     - 10.20 dB, met
     - 11.89 dB, met
     - 10.90 dB, met
   * - S11 at 2.44 GHz
     - at most -10 dB
     - -13.19 dB, met
     - -21.41 dB, met
     - -15.55 dB, met
   * - S11 at 5.2 GHz
     - at most -10 dB
     - -11.59 dB, met
     - -12.57 dB, met
     - -12.32 dB, met
   * - noise figure at 2.44 GHz, from .noise
     - at most 5 dB
     - 3.07 dB, met
     - 3.63 dB, met
     - 2.98 dB, met
   * - noise figure at 5.2 GHz, from .noise
     - at most 5 dB
     - 3.85 dB, met
     - 3.18 dB, met
     - 3.61 dB, met
   * - least S21 at both bands after calibration, code frozen, at 1.08 and 1.32 V and -40 and 85 C
     - at least 10 dB
     - 10.22 dB, met
     - 10.64 dB, met
     - 10.92 dB, met
   * - largest change of M1's current from its calibrated value over the same four combinations
     - printed
     - 12.14 %, printed
     - 11.96 %, printed
     - 9.42 %, printed
   * - largest step between adjacent codes, in mean steps
     - at most 1.5 LSB
     - 1.02 LSB, met
     - 1.00 LSB, met
     - 1.01 LSB, met
   * - replica current against a sixteenth of M1's, same gate voltages
     - at most 1.5 %
     - 1.06 %, met
     - 0.62 %, met
     - 0.85 %, met
   * - trip point of the replica current against the iref pin's current
     - from -2 to 2 %
     - -1.14 %, met
     - 0.72 %, met
     - -0.33 %, met

Every row is met at every crossing.

The figures of ``dac_step``, ``replica_ratio`` come from the drawn block alone, from its capacitance-only extraction.
The figures of ``s21_2g44``, ``s21_5g2``, ``s11_2g44``, ``s11_5g2``, ``nf_2g44``, ``nf_5g2``, ``drift_s21``, ``drift_current``, ``comparator_offset`` come from the schematic of the core, the coils and the VG2 divider (transistors, the kit's passive devices, estimated wire loads and the lumped coil model) with the drawn blocks from their configured extractions.

Made by ``make crossings`` (``signoff run signoff/crossings.toml``, which ended SIGNOFF PASS) at commit 31c8148.
This file is written by tools/crossings_table.py from that run's values and is not edited by hand.

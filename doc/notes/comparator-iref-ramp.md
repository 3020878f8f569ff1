# Comparator iref pin near the start of a supply ramp

With cal_en low and the 500 uA sink on, the iref pin stays between -6 mV and
-11 mV at every corner (benches/blocks/comparator_tt.sp, schematic). While vdd
ramps from 0, the pin cannot be held above -0.1 V until vdd reaches about
0.5 V. The table comes from benches/blocks/comparator_ramp.sp (schematic),
which ramps vdd from 0 to the corner supply in 20 us, scales the sink with
vdd, and drives cal_en low in one instance and high in the other through kit
buffers on the same supply.

| Corner | Least pin voltage (V) | vdd there (V) | Pin above -0.1 V from vdd, cal_en low (V) | Same, cal_en high (V) |
|---|---|---|---|---|
| tt | -0.43 | 0.04 | 0.38 | 0.40 |
| ss_cold | -0.64 | 0.12 | 0.49 | 0.51 |
| ss_hot | -0.44 | 0.05 | 0.42 | 0.44 |
| ff_cold | -0.44 | 0.05 | 0.36 | 0.37 |
| ff_hot | -0.21 | 0.02 | 0.26 | 0.28 |

The pin can only be held by MOS channels whose gates are at most vdd. At
vdd = 0.05 V the sink still draws 20 uA, and an NMOS with its source on the pin
conducts that only when its gate-source voltage is near threshold, so the pin
sits about a threshold below the gate. The gates that drive the shunt and the
series switch have no drive at that supply, and at ss_cold gate current pulls
them a further 0.2 V below vss. Width helps little, because in weak inversion
ten times the width moves the pin by about 0.1 V. A resistor from the pin to
vss would hold it, but at about 800 ohm it would take over 1 mA of the
reference during calibration.

Two changes were made. The NMOS of the series switch (xsn) was widened from
4 um to 20 um, which lowers the supply above which the pin holds with cal_en
high from 0.68 V to 0.51 V at ss_cold. The shunt (xsh) stays at 0.13 um length.
A 0.5 um shunt holds the pin from 0.29 V instead of 0.38 V at tt, but it would
leak about 0.5 uA (0.1 percent) of the reference at ff_hot during calibration,
against 0.1 uA now.

The -0.1 V limit is therefore unmet during the first part of the ramp, worst
at ss_cold, where the pin reaches -0.64 V and its junction to the substrate
starts to conduct. It is met at every corner once vdd exceeds 0.51 V, and
whenever cal_en is low at full supply.

The block testbenches named here were removed with the iref steering, when iref moved onto a PMOS reference diode that stays on (bias-reference.md). The comparator's trip point is now measured by benches/comparator_offset.sp in its own configuration.

With the pin on the reference diode and the benches' sink a kit NMOS mirror, the pin sits at vdd - VSG once the supply is up and never falls below 0 V during the ramp (function bench at tt, iref_min_v = 0 V at t = 0), so the row is met over the whole run.

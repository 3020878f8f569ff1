# Comparator kickback into the preamp

With the hold latch behind inverters, the tt run of
benches/blocks/comparator_tt.sp (schematic) still decided 0 on some +3.5 mV
strobes. The preamp outputs, 15 kohm each at that time, fell from 0.92 V to
0.60 V within 0.2 ns of clk rising, and the 14 mV that the preamp had
delivered read -2 mV at the moment of decision.

While strobe is low the latch tail floats up to about 1 V and the latch input
pair is off. When clk rises the tail drops to vss and the input pair (12 um^2
then) turns on hard. Its channel charge is drawn from the preamp outputs, and
once xa and xb separate, the gate-drain overlap couples their difference back
onto the gates against the signal. The preamp cannot resupply that charge in
the few hundred picoseconds before the decision.

A MOS capacitor now sits on each preamp output (xka, xkb, 1.2 pF each at
0.82 V). The common-mode dip is about 0.2 V with the final, larger latch pair,
and the sign survives to the decision at every corner. The preamp time
constant grows to about 25 ns, small against the 300 ns between a code change
and its strobe.

The capacitors' source and drain return to en_b rather than vss. Returned to
vss they carried gate current after calibration, and the idle supply current
at ff_hot rose from 0.24 uA to 0.63 uA. On en_b they have no voltage across
the oxide once cal_en is low, and during calibration en_b is held at vss by
its inverter.

The block testbenches named here were removed with the iref steering, when iref moved onto a PMOS reference diode that stays on (bias-reference.md). The comparator's trip point is now measured by benches/comparator_offset.sp in its own configuration.

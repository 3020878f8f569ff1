# Comparator decision held by the previous one

In the first tt run of benches/blocks/comparator_tt.sp (schematic), with the
StrongARM outputs wired straight to the NAND hold latch, cmp stayed at 0 for
every strobe after the first minus strobe, although the preamp passed about
14 mV of the right sign to the latch. Over the first nanosecond of two strobes
with the same input, the early split between out_a and out_b had opposite
signs, and the two strobes differed only in the state of the hold latch.

The input capacitance of a NAND gate depends on its output state. With q low,
the gate driven by out_a has its NMOS stack conducting, so out_a carries more
charge than out_b and falls later. The latch is pushed toward the decision it
already holds, which is hysteresis of the size of the signal.

Each latch output now drives two equal inverters before the hold latch (xba1,
xba2 and xbb1, xbb2). In reset both first inverters are in the same state, so
the regenerating nodes see equal loads whatever the hold latch holds. The hold
latch is still a NAND pair. The wrong decisions that remained after this
change came from kickback (comparator-kickback.md).

The block testbenches named here were removed with the iref steering, when iref moved onto a PMOS reference diode that stays on (bias-reference.md). The comparator's trip point is now measured by benches/comparator_offset.sp in its own configuration.

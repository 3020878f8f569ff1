# cal_fsm outputs during the supply ramp

In the power-up benches cal_fsm runs in d_cosim, and its dac_bridge drives
every output to the final vdd from time zero. Before this fix the bridge drove
the top level's pins directly, so code5 and cal_en, which are high in the reset
state, sat up to 1.20 V above the chip's vdd while it ramped from 0 over
0.5 us. That was read from a 2.2 us run of the function deck at tt (schematic
core, extracted blocks, under `signoff sim`).

Every output of the link now passes through kit buffers on the bench's logic
rail (vdd_bench), which ramps with the chip's supply and enters the link as a
port. One sg13g2_buf_1 a line was not enough. The bridge's first edge, 0.08 ns
into the run while the rail is still near zero, came through the buffer's
gate-drain capacitance and put the pins 40 mV above vdd in the same run.
Two buffers in series a line leave 2.8 mV. The comparator's decision also
enters the link through a kit buffer, so cmp is loaded as its next stage
would load it in every bench that uses the link.

The case is kept in tests/test_cosim.py. A deck ramps the rail over 0.5 us
with reset held, loads each output with a kit buffer as the top level does,
and every output must stay within 5 mV of the rail.

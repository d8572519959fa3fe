Dither register reset
=====================

The dither register uses xnor feedback, so the reset's all-zero state is on the sequence and the
all-one state is the one state from which it never leaves. A register that is released from reset
before the supply is up can wake in any state, the all-one state included, and then holds the
dither cell on one side for good. Every testbench therefore releases rstb through a kit buffer
within the first clock period once the supply is up. The whole-stage power-up testbench
(benches/powerup_stage.sp) ramps the supply over 1 us and releases rstb a quarter of a period
after the ramp ends.

The sequence from the all-zero state starts with fifteen zeros and then long runs of ones
(x^15 + x^14 + 1 has only two taps), so the dither bit is high in 94 of the leakage testbench's
128 measured periods. Over that record the dither cell adds mostly a step of 31 mV at the residue
on one side, with a few short pulses, rather than a balanced pseudo-random signal.

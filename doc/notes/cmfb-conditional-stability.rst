Common-mode loop gain negative at DC
====================================

The loop bench's common-mode loop gain, broken at the error amplifier's gate by the Tian probe,
had a phase of -180 deg from 1 Hz up to about 10 kHz in the first build and rose to about -105 deg
at its crossover. At tt in fast mode, trim code 0, 0.90 V input common mode, with the amplifier
extracted, the voltage injection alone read -v(cm)/v(cmg) = -48.6 at 1 Hz. The same deck with a
1 mV DC step in the probe moved cm by -1.021 mV and cmg by -0.0206 mV, so the path from the error
amplifier's gate round to the sense node has a gain of +49.5 at DC. A 20 uA, 5 ns current pulse
into cm in transient pulled the output common mode down to 0.782 V, and it was back at 0.8907 V
within 300 ns, so the closed loop is stable.

Cause
-----

With the input pair's tail xtail replaced by an ideal current source of its own operating current
(291.9 uA in the first build), the schematic amplifier in the same deck read +1043 at 1 Hz. The
output common mode reaches the summing nodes through Rf (about a third of it, against the delay
line's arms), the tail node follows the input pair's gates, and the tail's output conductance
turns that into a change of the current taken from the folding nodes, which the second stage
amplifies back to the outputs with the same sign. This local common-mode loop has a gain above 1
at DC, so the loop that the error amplifier closes around it is conditionally stable. Its Nyquist
curve starts on the negative real axis and must encircle -1 once.

Consequence
-----------

The rows cmfb_pm_fast, cmfb_pm_slow and cmfb_pm_cm_range read the angle from -180 deg at the
crossover, which the probe measures correctly with the local loop inside. They do not hold the
low-frequency gain, which must stay above 1 for the loop to stay stable. The loop bench prints it
as dc_cm_db. With the tail at 800 uA for the input pair's noise, it is 25.5 to 35.4 dB over the
four corners, both modes and input common modes 0.85 to 0.95 V with the amplifier extracted,
least at ss_cold with 0.85 V in fast mode (29.8 dB least in the first build).

The row cmfb_large_signal holds the cases in which a conditionally stable loop could latch: a
rail-to-rail overload at the input, input common-mode steps to 0.6 and 1.2 V, a supply step
across the supply range and a mode change, at ss, 1.71 V and -40 C in both modes. Each settles
within 10 mV in at most 278 ns at a final value within 7 mV of vcm (benches/cm_recovery.sp).
The remedy in view for the loop itself is still a tail of higher output resistance. A cascode
does not fit on the 0.19 V tail node at fs_cold with 0.85 V input common mode, and the kit's
nfet_01v8 has no model bin for the tail at l=2 and w=1600.

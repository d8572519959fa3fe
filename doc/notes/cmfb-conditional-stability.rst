Common-mode loop gain negative at DC
====================================

The loop bench's common-mode loop gain, broken at the error amplifier's gate by the Tian probe,
has a phase of -180 deg from 1 Hz up to about 10 kHz and rises to about -105 deg at its crossover.
At tt in fast mode, trim code 0, 0.90 V input common mode, with the amplifier extracted, the
voltage injection alone reads -v(cm)/v(cmg) = -48.6 at 1 Hz. The same deck with a 1 mV DC step in
the probe moved cm by -1.021 mV and cmg by -0.0206 mV, so the path from the error amplifier's
gate round to the sense node has a gain of +49.5 at DC. A 20 uA, 5 ns current pulse into cm in
transient pulled the output common mode down to 0.782 V, and it was back at 0.8907 V within
300 ns, so the closed loop is stable.

Cause
-----

With the input pair's tail xtail (nfet_01v8, w=300 l=1) replaced by an ideal current source of its
own operating current (291.9 uA), the schematic amplifier in the same deck reads +1043 at 1 Hz.
The output common mode reaches the summing nodes through Rf (about a third of it, against the
delay line's arms), the tail node follows the input pair's gates, and the tail's output
conductance turns that into a change of the current taken from the folding nodes, which the
second stage amplifies back to the outputs with the same sign. This local common-mode loop
has a gain above 1 at DC, so the loop that the error amplifier closes around it is conditionally
stable. Its Nyquist curve starts at about -48 on the real axis and must encircle -1 once.

Consequence
-----------

The rows cmfb_pm_fast, cmfb_pm_slow and cmfb_pm_cm_range read the angle from -180 deg at the
crossover, which the probe measures correctly with the local loop inside. They do not hold the
low-frequency gain, which must stay above 1 for the loop to stay stable. The loop bench prints it
as dc_cm_db, 29.8 to 39.6 dB over the corners and input common modes in the CI run of
6a22dcb (least at ss_cold with 0.85 V, fast mode), so the error amplifier
could lose about 30 dB of gain before the loop fails. The power-up rows recover at ss_cold. The
remedy in view is a tail of higher output resistance (a cascode, which the 0.19 V tail node at
fs_cold with 0.85 V input common mode does not allow as drawn), or less common-mode coupling from
the outputs to the summing nodes. Nothing was changed, and the item stands in signoff/pending.

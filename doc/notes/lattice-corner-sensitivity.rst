Delay line sensitivity to the amplifier corners
===============================================

A line fitted at typical alone reached 0.64 % of leakage at the tone in fast mode, but with the
summing-node impedance of ss_hot (620 Ω at the tone, against 393 Ω at typical) it still leaked
8.3 % at its best trim code and 8.6 % after a continuous trim. That error is mostly in magnitude,
which the capacitor trim cannot remove.

The fit now adds, for each other corner's summing node, the leakage left after a continuous trim
of every capacitor. This raises the resistance of section 4 and with it the output impedance of
the line against the summing node. It costs about 1 % at typical and lowers ss_hot to 5.6 % after
a continuous trim (6.9 % at the best code).

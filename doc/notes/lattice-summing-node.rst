Delay line fitted against the summing-node impedance
====================================================

The first fits loaded the line with the input impedance of the closed residue amplifier, first
from a one-pole model of the OTA and then from the impedance measured by tools/summing_node.py
(393 Ω at 46° differential at the fast tone at tt, 236 to 620 Ω over the corners). Each fit
predicted under 2 % of leakage at typical. On transistors the leakage bench's trim search chose
code 5 or 6 at tt instead of the fit's code 3, and at ff_cold it ran out of codes and measured
39 % (fast) and 50 % (slow) at code 7.

The cause is that the DAC drives the summing nodes as a current source in parallel with the line.
Both currents see the same node impedance, so the cancellation depends only on the line's
short-circuit current, and the impedance in the fit moved the target by about 14° at the tone.
The fit now uses G = 1/B (the summing nodes shorted) and the excess delay measured by the leakage
bench's path transient (0.87 ns fast, 0.70 ns slow, against 0.5 ns assumed before). The bench then
chose code 3 at tt (3.3 %), code 1 at ss_hot (6.1 %) and code 7 at ff_cold (4.4 %) in fast mode.

The summing-node measurement was kept for a while for the fit's pin-impedance figure, and was then
removed with its data, because it wired the amplifier and the mode drivers by hand. The fit now
prints the pin impedance with the summing nodes held.

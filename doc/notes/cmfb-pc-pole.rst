Common-mode loop margin and the pc pole
=======================================

With the loop broken at the error amplifier's gate, the loop bench on the schematic gave a
common-mode phase margin of 47.2 degrees at ff, 1.89 V and -40 C in slow mode with 0.85 V
input common mode (``signoff sim signoff/cestra.toml loop --corner ff_cold --at fast=0 --at
cm=0.85``), and 57.7 degrees at typical in fast mode. A copy of the amplifier with 100 fF
added from pc and 20 fF from cm to vss, about what layout adds, gave 43.2 degrees in the same
case, below the 45 degree limit.

The cause was the pole of the error amplifier's output node pc. The diode and the two
controlled folding sources were l=1 devices with 104 um2 of gate on pc (0.5 to 0.6 pF at
typical), driven by the diode's 1/gm, which put the pole near 120 MHz in fast mode and 90 MHz
in slow mode against a crossover of 29 to 64 MHz. In slow mode the diode's current halves
while the crossover, set by the degeneration, barely moves, so slow mode lost the most.

Shortening the mirror alone raised the ff_cold slow-mode margin to 69 degrees in a trial
copy, but the short mirror's ratio then followed its diode's vds, and the output common mode
settled 103 mV above vcm at ss and -40 C. The mirror is now l=0.35 with a cascoded reference
whose drain sits at the folding node voltage (see Common-mode balance point), so its ratio no
longer depends on length. From the node's capacitance and the diode's gm at the operating
point, the pc pole is now near 420 MHz in fast mode and 290 MHz in slow mode at typical. On
the schematic the worst margin is 64.1 degrees (ff_cold, slow, 0.85 V), and 60.0 degrees
with the 100 fF and 20 fF added. Extra capacitance on the degeneration midpoint em, where the
error pair's well sits, adds a zero and raised the margin in the same check.

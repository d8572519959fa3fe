Flash tap delays
================

An AC run from the pins to each comparator's inputs at 19.53 MHz gave 1.157 ns at the outer taps
and 0.424 ns at the inner ones at tt (1.349 and 0.495 ns at ss, 1.71 V, -40 C). With a -1 dBFS
band-edge tone the input slews 29.5 mV/ns through the outer thresholds, so they moved by 22 to
25 mV against the inner ones. The comparator testbench held each input for half a period and
could not see it.

The outer taps are three string units from the pin with the string ends' mirrors and dummies
beyond them, the inner taps one unit. Loading the inner taps cannot close the gap, because their
capacitance delays the outer taps by the same amount. The upper devices of the self-cascoded
string mirrors and the end dummies went from l=2 to l=1 at half the width, which roughly halves
the ends' capacitance, and the inner comparators are now fed through 102 um of the string's own
res_high_po_1p41 (about four string units). A res_high_po_0p35 of the same delay at tt was
tried first and drifted from the outer taps by 72 ps at ss, 1.71 V, 105 C and by -52 ps at ff,
1.89 V, -40 C, while the string's own resistor stays within 11 ps.

The tap-delay testbench (benches/flash_taps.sp) now gives 1082 and 1083 ps at tt, and the outer
and inner taps stay within 11 ps of each other at ss and ff. The comparator testbench's
dynamic threshold error with the -1 dBFS band-edge tone is 8.66 mV at worst (ss, 1.71 V, 105 C,
0.85 V, fast mode), most of it the string's gain at the tone on top of 3.3 mV of static error.

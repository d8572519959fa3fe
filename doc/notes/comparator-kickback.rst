Comparator delay at the low input common mode
=============================================

At ss, 1.71 V and -40 C with the input common mode at 0.85 V, the comparator testbench printed
a decision delay of 1.281 ns (comparator 0, falling decision) against 0.88 ns at 0.90 V. A probe
of the same run showed the 10 mV overdrive at comparator 0's inputs shrinking to about 1 mV
during evaluation.

The other three comparators sit 250 to 750 mV from their thresholds in that case. As the tail
falls, the input device on the higher input turns on fully while the other stays nearly off, so
each of them draws more gate charge from its higher input, which is on the vinn string for all
three. The charge reaches comparator 0's lower input through the string, and at 0.85 V the
slower input pair left it time to arrive before the decision.

Each input now also drives a cancellation device (nfet_01v8 4.9/0.25) with its source and drain
on clk. It conducts during reset and empties as clk rises, so its gate charge moves against the
input device's with the same dependence on the input. In a one-comparator test at 250 mV
differential the charge drawn per rising edge fell from 1.69 fC to 0.04 fC at tt and to 0.63 fC
at ss, 1.71 V, -40 C, 0.85 V. The input pair went from 4/0.25 to 6/0.25 and the tail from 4 to
8 um. An nfet_01v8_lvt pair was also tried: it decided in 0.53 ns but raised the offset sigma to
8.8 mV on 20 seeds against 4.2 mV for the old pair, and a larger lvt pair without cancellation
no longer toggled at all. The same 20 seeds give 3.3 mV for the new comparator.

After the change the comparator testbench prints 0.606 ns at ss, 1.71 V, -40 C, 0.85 V, fast
mode, and the offset testbench gives 4.51 mV sigma over its 40 samples at tt (5.44 mV before).

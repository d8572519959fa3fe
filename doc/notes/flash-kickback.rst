Flash kickback from neighbouring comparators
============================================

The first comparator used an input pair of w=8 l=0.5, and the string ends
carried only the current source or sink. In the comparator testbench at the
-375 mV threshold, comparator 0 never toggled with a 10 mV overdrive. At the
rising clock edge its differential input jumped by 20 to 50 mV.

The jump came from the other three comparators, which are far from their own
thresholds at that input. Each of them kicks only the tap on its higher input,
so one string is pulled down more than the other, and the kick reaches the
outer taps through the string before the decision is made. The source end and
the sink end of a string also had different capacitance, which turned part of
the common-mode kick into a differential one.

The input pair was reduced to w=4 l=0.25 (about a quarter of the gate charge),
and an off dummy of the opposite type was placed on each string end so that
both ends carry the same capacitance. The residual kick at the edge is about
10 mV at typical and decays within the evaluation phase, and every comparator
now toggles at every corner. Note that shrinking the source and sink devices
to cut the end capacitance brought the kick back to about 20 mV.

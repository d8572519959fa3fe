Output common mode under mismatch
=================================

The output common mode less vcm spreads far more under mismatch than the nominal rows show. Before
the input pair was raised to 400 uA a side, the residue offset bench read a sigma of 21.1 mV in
fast mode and 15.8 mV in slow mode over 20 fixed seeds at tt, against the 15 mV window at 3 sigma
that the row output_cm_mismatch holds.

Cause
-----

The error pair sees every current error at the folding nodes, at pc and between its own split
tails through the common-mode loop's transconductance alone. Injected into the loop bench's
circuit at tt, fast mode, 0.90 V input common mode (schematic, operating point only), 1 uA moves
the output common mode by:

===========================================  ===========
Injected at                                  Output (mV)
===========================================  ===========
both folding nodes, 1 uA each                +1.9
pc, the 1:3 mirror's reference               -5.9
e1, one of the error pair's split tails      -5.5
1 mV between cm and cmg                      -1.0
===========================================  ===========

The mirror xpc to xpcp and xpcn (l=0.35) and the tails xne1 and xne2 are the largest terms. The
crossover of the common-mode loop fixes the transconductance from the outputs to the folding
nodes, since both loops share the Miller capacitors, so a current error at the folding nodes
cannot be cut without moving the crossover. The error pair's degeneration adds its own share,
because a tail imbalance flows through it.

Attempts
--------

1. Degeneration halved (xrd1 and xrd2 at l=1.4), with the common-mode share of the Miller
   capacitance raised by cross-coupled capacitors (xcxp, xcxn) so that the common-mode
   crossover stays put. The sigma fell to 13.2 mV in fast mode and 9.7 mV in slow mode
   (``signoff sim signoff/cestra.toml residue_offset --corner tt --at fast=F --samples 20
   --schematic``), 3 sigma 42.9 and 31.0 mV, and to 13.1 and 9.4 mV with the amplifier
   extracted (3 sigma 44.1 and 32.6 mV). Kept.
2. The input pair's tail at l=2 (w=1600), to raise its output resistance and with it the
   loop's DC gain. No model bin of nfet_01v8 covers that size and ngspice stopped. Not kept.

Not done: the degeneration removed altogether. The error pair's transconductance would rise about
seven times, and holding the crossover would need about 4 pF of common-mode Miller capacitance on
each output, which pulls the differential loop's second pole down. A lag network on the error
amplifier's output, or larger mirrors with a shorter path to the pc pole, are the remedies in
view. The row stands in signoff/pending with its best figure.

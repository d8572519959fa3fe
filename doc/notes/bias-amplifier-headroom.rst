Bias amplifier output range
===========================

The first cut of the bias generator used a PMOS input pair with an NMOS mirror load.
Its output cannot rise above the pair's common source, which sits one source-gate
voltage above the branch nodes. At 105 C the branch nodes fall to about 0.58 V, the
mirror gate needs about 1.13 V, and the loop ran out of range with 35 to 90 mV between
its inputs, so the output current rose by up to 60%. The amplifier now has an
nfet_01v8_lvt input pair with its bodies tied to the common source and a PMOS mirror
load, whose diode sits near the mirror gate voltage at every temperature.

Folded cascode sink headroom
============================

In the first operating point of cestra_ota at ss, 1.71 V and -40 C, the NMOS cascode
gate came from a diode of w=2 l=1 and left only 0.11 V across the sinks, which put them
in triode at 84 of 100 uA. The error amplifier had to cover the missing current and the
output common mode settled 73 mV above vcm. The cascode bias diode is now w=1 l=2, which
leaves 0.31 V across the sinks, and every mirror runs at about 1 uA per square with l=1.

Common-mode balance point
=========================

The loop bench on the schematic put the output common mode 39.9 mV below vcm at ff, 1.89 V
and -40 C in fast mode with 0.85 V input common mode (``signoff sim signoff/cestra.toml loop
--corner ff_cold --at fast=1 --at cm=0.85``), 27.9 mV below at typical and 20.1 mV above at
ss, 1.71 V and -40 C. The limit is 15 mV.

Two things set the error. At typical the error amplifier's tails delivered, through the 1:2
mirror, 5.9 uA a side more than the folding sources had to supply, so xm1 carried less than
its tail and the difference flowed through the degeneration. Over the corners the required
current moved against the delivered one because two pfet mirrors had their diodes at 0.65 to
0.98 V while their outputs sat at the folding node, 0.37 to 0.46 V below vdd. The fixed part's
ratio fell from 4.09 at typical to 3.90 at ss and -40 C, and the controlled part's from 2.00 to
1.94.

The fixed pfet part is removed, so the folding sources carry the whole 250 uA under the loop's
control. The current they must supply (sink plus half the pair's tail) and the error
amplifier's tails are then all l=1 nmos mirrors of ibias, which track. The reference of the
1:3 controlled mirror is cascoded by the same bias as the folding cascodes, so its drain sits
at the folding node voltage and the ratio stays within 2.93 to 2.96 over the corners. The
reference's cascode first had only 48 mV of vds beyond saturation at ss and 105 C with lvt
mirror devices, which is why the mirror is standard vt. The error amplifier's tails are
w=85.8, which balances the pair at typical to within 0.5 uA. The output common mode is now
within -8.7 to +10.4 mV of vcm at every corner, both modes and input common mode 0.85 to 0.95
V.

The bench's dc_cm_db (28.5 to 38.4 dB) does not measure the error amplifier's own gain. A
rise of the output common mode also raises the summing nodes through Rf, then the input
pair's tail, and the tail's output conductance (about 45 uS at typical) draws more current
out of the folding nodes. This path has the opposite sign and gives the loop, opened at cmg, a
right-half-plane pole near 1.5 MHz. The loop gain at 10 kHz is therefore the error amplifier's
transconductance against that tail conductance. With an ideal tail in a trial copy it read
59.0 dB instead of 32.4 dB at typical in fast mode. A tail of l=2 raised the reading by only
1.3 dB and moved the balance by 25 mV at ff and -40 C, because its current no longer tracks
the l=1 mirrors, so it was not kept.

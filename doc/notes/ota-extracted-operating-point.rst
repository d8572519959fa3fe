Extracted amplifier's operating point by transient fallback
===========================================================

With the amplifier of 45cbed7 extracted, ngspice finds the loop bench's operating point only
through its transient fallback in 11 of the 24 runs of the corner, mode and input common-mode
grid, after dynamic gmin stepping, true gmin stepping and source stepping fail. signoff reports it
as a note in signoff/ota.toml's run. The schematic amplifier converges directly at every point,
and so did the first build's extraction (tt in slow mode, the one point compared).

The fallback comes from the amplifier, not from the bench's reference feedback network: the loop
bench of 5a3f8c2 with the new amplifier falls back at tt in fast mode as well, and both benches
print the same pm_diff_deg, pm_cm_deg and cm_error_mv to five digits. A DC iteration limit of
500 (``option itl1=500``) did not help. The figures agree with the schematic's within the
layout's own shifts (Residue amplifier layout, Results), so the operating point that the
fallback finds is taken as the circuit's. No fix is in place.

With the low-frequency error pair
---------------------------------

The fallback stayed. Over the same grid (``signoff sim -j 2 signoff/cestra.toml loop --corner
tt,ss_cold,ss_hot,ff_cold --at fast=0,1 --at cm=0.85,0.9,0.95``, extracted, two runs at a time) it
was needed in 9 of the 24 runs: tt at 0.85 and 0.90 V and ss_cold at every input common mode in
slow mode, and ff_cold at 0.85 and 0.90 V in both modes. At tt and ss_cold it hit 7 of the 12 runs
before the change and 5 after, all of them in slow mode. The runs at tt and ss_cold, in seconds,
with the number of operating points of the run that needed the fallback:

=======  ======  ================  ================  ================  ================
Corner   CM (V)  Fast, before      Fast, after       Slow, before      Slow, after
=======  ======  ================  ================  ================  ================
tt       0.85    37 (0)            27 (0)            34 (6)            66 (12)
tt       0.90    53 (12)           23 (0)            27 (0)            49 (6)
tt       0.95    41 (0)            26 (0)            50 (6)            37 (0)
ss_cold  0.85    62 (12)           40 (0)            58 (12)           64 (6)
ss_cold  0.90    35 (0)            28 (0)            57 (12)           61 (6)
ss_cold  0.95    50 (6)            53 (0)            39 (0)            80 (12)
=======  ======  ================  ================  ================  ================

"Before" is a copy of the tree at the merge before the change, run the same way a few minutes
later, so the times carry the machine's load of the moment and compare only roughly. Every fallback ends in "Transient op finished
successfully". The runs at ss_hot take 10 to 12 s.

A .nodeset on the folding nodes and the second stage's gates (fp and fn at vdd less 0.43 V, gp
and gn at 0.79 V) let true gmin stepping converge in some of the runs but not all. At ff_cold in
fast mode with 0.85 V it removed the fallback and cut the run from 53 to 22 s, at tt in slow mode
with 0.85 V it halved the count, and at ss_cold in slow mode with 0.95 V and ff_cold in slow mode
with 0.90 V it changed nothing. Where the path to the operating point changed, the figures moved
by up to 0.15 mV of cm_error_mv, 0.08 deg of pm_diff_deg and 0.002 of band_edge_ratio, so the
fallback's operating point is settled to about that accuracy. The .nodeset was not kept, and the
cause is not found: the schematic amplifier converges directly at every point, so it lies in the
merged devices of the extraction rather than in a node that floats.

Output common-mode spread over the crossed corners
==================================================

With the amplifier extracted, the loop bench put the output common mode 20.7 mV above vcm at
fs, 1.71 V and -40 C in fast mode with 0.95 V input common mode (``signoff sim
tools/crossings.toml loop --corner fs_cold --at fast=1 --at cm=0.95``), and 10.4 mV below it at
ff, 1.89 V and -40 C with high passives and 0.85 V input common mode. The limit is 15 mV.

Cause
-----

The error is the current that xm1 must carry less the current of its tail xne1, times about
12 kohm (the degeneration plus both sources' 1/gm). At fs_cold the two differ by 1.75 uA, at
ff_cold_rchigh by -0.81 uA. Three terms move between those corners, all in units of ibias:

* The error pair's tails sit at e1, which follows vdd/2 less the pair's gate voltage and runs
  from 0.19 V at fs_cold to 0.34 V at ff_cold_rchigh. Their output conductance at that vds is
  0.16 to 0.31 of their current per volt, so their current rises 2.3 % between the two corners.
* The 1:3 mirror's ratio is 2.919 at fs_cold and 2.932 at ff_cold_rchigh, and spans 2.904 (fs,
  slow mode) to 2.962 (ss_hot) over the corners.
* The input pair's tail sits at 0.19 V at fs_cold with 0.85 V input common mode and 0.26 V at
  0.95 V, so the tail's current rises 1.6 % over the input common-mode range. This alone moves
  the error by about 7 mV in fast mode.

Slow mode halves every current and the imbalance with it, so its spread (18 mV) is about 60 %
of fast mode's.

Attempts
--------

Each attempt was screened on the schematic with a copy of the loop bench's circuit (operating
point only, trim code 0) at the four locked and seven crossed corners, both modes and input
common mode 0.85 and 0.95 V, which reproduces the bench's cm_error_mv within 0.7 mV. The spread
is the highest less the lowest of those 44 points, 31.1 mV before any change (-10.3 to +20.9
mV). pm_cm_deg is from the same copy with the bench's Tian probe, in slow mode at ff, 1.71 V,
105 C with low passives and 0.85 V input common mode, where it was least (58.6 degrees).

1. Wider error pair, to raise e1. At w=120 and w=180 the spread fell to 28.9 and 27.9 mV, but
   pm_cm_deg fell to 52.7 and 48.2 degrees, because the larger gate loads the sense node. Not
   kept.
2. Better tracking of the nmos mirrors. Every l=1 mirror of ibias (the diode, tail, sinks and
   the error pair's tails) at l=2 with the same w/l gave a spread of 28.4 mV, and at twice the
   width 31.0 mV, because neither lowers the tails' output conductance much at 0.19 V. Ideal
   tails (a controlled source of 4.09 times ibias) gave 34 mV, so the l=1 tails already cancel
   part of the hot corners' shift. The error pair's tails alone at l=2 moved the balance by 130
   to 300 mV. None kept.
3. The reference cascode xpck at w=24, 21 and 14 instead of 28, to hold pa nearer the folding
   node. The error moved by about -2, -5 and -13 mV everywhere and the spread stayed at 31.3
   to 32.4 mV. Not kept.
4. A shorter 1:3 mirror (l=0.25) to raise the pc pole, so that the degeneration could be
   lowered. pm_cm_deg rose by 5.9 degrees, but the mirror's ratio spread grew, and with the
   degeneration at l=2 (about 5.9 kohm) the spread was 26.4 mV at 57.0 degrees. Not kept.
5. Degeneration at l=2.8 (7.5 kohm instead of 8.9 kohm at typical) and the error pair's tails
   at w=86.4 to centre the error. The spread is 27.9 mV (-14.2 to +13.7 mV) at 55.0 degrees on
   the schematic. Kept.

Result
------

Attempt 5 was run with the amplifier extracted, at the four locked corners in both modes at
0.85, 0.90 and 0.95 V (``signoff sim signoff/cestra.toml loop --corner tt,ss_cold,ss_hot,ff_cold
--at fast=0,1 --at cm=0.85,0.9,0.95``) and at the seven crossed corners in both modes at 0.85
and 0.95 V (``signoff sim tools/crossings.toml loop --corner CORNER --at fast=0,1 --at
cm=0.85,0.95``). The figures are tabled in Residue amplifier, section Common-mode loop,
extracted. The output common mode is within -14.2 mV (ff_cold_rchigh, fast mode, 0.85 V) and
+13.5 mV (fs_cold, fast mode, 0.95 V) of vcm, against -10.4 and +20.7 mV before. The least
pm_cm_deg is 56.9 degrees (ss_hot_rclow, slow mode, 0.85 V), where the schematic gave 58.7
degrees before the change.

Every point is within 15 mV, but the low end leaves less than 1 mV of margin and pm_cm_deg less
than 2 degrees above 55. Less degeneration cannot buy more, because pm_cm_deg is already at
that floor in slow mode at 105 C. A larger margin needs less spread in the currents themselves,
for example error-pair tails whose vds does not follow vdd/2, which is a change of topology.

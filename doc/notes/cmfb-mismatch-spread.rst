Output common mode under mismatch
=================================

The output common mode less vcm spread far more under mismatch than the nominal rows showed. Before
the input pair was raised to 400 uA a side, the residue offset bench read a sigma of 21.1 mV in
fast mode and 15.8 mV in slow mode over 20 fixed seeds at tt, against the 15 mV window at 3 sigma
that the row output_cm_mismatch holds.

Cause
-----

The kit draws each device's threshold offset with a spread of A/sqrt(w l mult), so a device's
share can be switched off on its own by giving it a huge mult. The residue offset bench's 20 decks
(tt, fast mode, schematic, 0.90 V input common mode) were rerun with one group of the amplifier's
devices switched off at a time. The share of a group is the standard deviation over the seeds of
the change it makes.

==========================================  ===========
Devices switched off                        Share (mV)
==========================================  ===========
xpc, xpck (mirror reference)                12.8
xpcp, xpcn (folding sources)                4.4
xne1, xne2 (error pair's tails)             3.8
xm1, xm2 (error pair)                       1.6
bias, tail and mode devices                 1.3
sinks, cascodes, second stage, xpd          below 0.6
every device of the amplifier               13.2 (all)
==========================================  ===========

With every amplifier device switched off the spread left is 0.18 mV, so the rest of the stage
plays no part. The mirror reference xpc (w=37.8 l=0.35, a threshold sigma of 1.6 mV) dominates.
Its threshold error reaches the output as gm(xpc) over the error amplifier's transconductance,
about 8 times, because the degeneration that holds the common-mode crossover also cuts the
error amplifier's transconductance at DC. Injected currents give the same picture: 1 uA at pc
moved the output common mode by -5.9 mV and 1 uA at e1 by -5.5 mV (loop bench, tt, fast mode,
schematic, operating point only).

Attempts
--------

Every figure is ``signoff sim signoff/cestra.toml residue_offset --corner tt --at fast=F --samples
20 --schematic`` (20 fixed seeds) or the loop bench at tt on the schematic unless marked.

1. Degeneration halved (xrd1 and xrd2 at l=1.4), with the common-mode share of the Miller
   capacitance raised by cross-coupled capacitors (xcxp, xcxn) so that the common-mode
   crossover stays put. The sigma fell to 13.2 mV in fast mode and 9.7 mV in slow mode, and to
   13.1 and 9.4 mV with the amplifier extracted (3 sigma 44.1 and 32.6 mV). Kept until attempt 5.
2. The input pair's tail at l=2 (w=1600), to raise its output resistance and with it the
   loop's DC gain. No model bin of nfet_01v8 covers that size and ngspice stopped. Not kept.
3. Degeneration removed and a lag put into the sense network instead: 400 kohm a side, the 0.2
   pF sense capacitors, and an nfet gate capacitor (w=200 l=4) at cm, so that the capacitive
   divider cuts the bare pair's gain above about 2 MHz. dc_cm_db rose from 30 to 47 to 49 dB,
   but pm_cm_deg fell to 48.3 deg at 17 MHz in fast mode (0.95 V input common mode). With the
   gate capacitor halved it read 50.4 deg, with the pair back at w=108 l=0.18 51.8 deg and with
   800 kohm 52.4 deg. That is more than the lag's own few degrees, probably the phase lead that
   the degenerated pair's split tails had given near the crossover. Not kept.
4. A second, undegenerated pair (xm3, xm4, 50 uA a side) behind a 100 kohm low-pass, with
   its drains on pc and pd, and the degenerated pair cut to 100 uA a side. The degenerated pair
   alone sets the crossover. dc_cm_db 41.4 dB in fast mode and 42.1 dB in slow mode, sigma
   4.18 and 4.17 mV, 3 sigma -13.6 mV. The mirror reference was still the largest share (3.3
   mV), then the folding sources (1.1 mV), the tails (0.8 mV) and the new pair (0.7 mV).
5. The same with the low-frequency pair at 100 uA a side and the mirror at 1:2.25 (200 uA in
   xpc). Sigma 2.83 mV in fast mode and 2.98 mV in slow mode, 3 sigma -10.6 mV. A 50 kohm
   low-pass slowed the large-signal bench's worst event from 391 to 421 ns (ss_cold, slow mode).
   With 100 kohm and xrd1 and xrd2 at l=1 (3.8 kohm between the tails in place of 4.7 kohm) the
   common-mode crossover rose to 25 MHz at tt and 35 MHz at ff_cold (slow mode, 0.85 V), and the
   worst event fell to 361 ns. Kept, with the figures in the design's results.

The low-frequency pair's tail is held at no more than the degenerated pair's. After an overload
the low-pass holds its gate away from vcm for a few hundred nanoseconds, and the fast pair must
then be able to take the low-frequency pair's whole current.

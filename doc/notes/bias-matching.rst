Bias generator and flash reference matching
===========================================

The flash mismatch testbench (benches/flash_mismatch.sp, 30 fixed seeds at tt) gave 3.27 % sigma
for the common scale of the four thresholds against 1 %. The scale is the string current times
the string resistance, so it follows the bias generator's output current, which varied by 3.7 %
sigma. An earlier trial at four times the area gave 2.05 % and was not applied.

Cause
-----

Operating-point decks of cestra_bias, the flash strings with their mirrors and cestra_dac were run
at tt on 30 seeds, once with every device mismatched and once for each group with its mismatch
removed (a large mult on the instance, which enters only the kit's mismatch term). These decks
were scratch runs outside the signoff configuration. The groups that mattered were:

=====================================================  ==============================
Group                                                  Share of the scale (% sigma)
=====================================================  ==============================
core mirror xpa and xpb (pfet_01v8_lvt 8/2)            2.4
output mirror xpflash (8/2)                            1.9
amplifier pair xia and xib (nfet_01v8_lvt 40/0.5)      1.6
amplifier load xpd and xpo (4/2)                       1.1
flash reference mirrors (lower devices l=4)            0.8
bandgap resistors r1 and r0                            0.5
=====================================================  ==============================

The pfet_01v8_lvt has the kit's largest threshold mismatch (10.9 mV um), and the amplifier's offset
moves the output current by about 1 % per mV, because it appears across r0 next to the 54 mV
of the pnp pair.

Attempt 1: size for matching (applied)
--------------------------------------

The core, the outputs, the start-up copy and the tail reference became l=12 devices at w/l 2
(24/12 for 10 uA), the load 12/12, the amplifier pair 200/2, and r1 and r0 each two resistors in
parallel at twice the length. In the flash, every lower device of the self-cascoded mirrors went
from l=4 to l=12 at the same w/l. The upper devices, which load the string ends, were left alone.

In the scratch decks, a core of w/l 1 (16/16) matched a little better but put the mirror gates at
0.47 V at sf, 1.71 V, -40 C, where the amplifier pair kept only 25 mV of drain-source margin, so
w/l 2 was kept. With l=8 flash mirrors the scale was 0.73 % on 60 seeds, and 0.70 % with l=12.

The longer mirrors lost the channel-length shortfall that had held the old output current down
at 105 C, so the flash thresholds' scale at ss, 1.71 V, 105 C rose from +0.45 to +0.98 % while
it stayed near -1.1 % at ff, 1.89 V, -40 C. The comparator testbench at ss_hot and 0.85 V then
gave 11.52 mV of dynamic threshold error in fast mode against 10 mV. Raising r0 by 1 % brought it
to 9.42 mV but moved the bias testbench's final current at ff_cold more than 1 % from its centre
(settle_us 20 us), so r0 stayed at l=53 and xpflash was made 0.5 % narrow (w=23.88) instead.

Runs on the schematic after that trim:

============================================================  =====================================
Run                                                           Result
============================================================  =====================================
flash_mismatch, tt, 30 samples                                scale 0.785 % sigma, residual 0.63,
                                                              0.35, 0.31 and 0.64 mV sigma
comparator, ss_hot, cm 0.85 V                                 static 3.31 mV, dynamic 9.49 mV fast
                                                              and 4.87 mV slow
comparator, ff_cold, cm 0.85 V                                static 4.75 mV, dynamic 5.78 mV fast
                                                              and 6.32 mV slow
bias, four locked and seven crossed corners, both ramps       pm_deg 62.1 to 70.8, settle_us at
                                                              most 0.90 us
============================================================  =====================================

The output currents against the previous generator, from an operating point with diode loads:

=======  ===================  ===================
Corner   ibflash (uA)         ibdac (uA)
=======  ===================  ===================
tt       9.986 to 9.957       15.618 to 15.640
ss_cold  9.140 to 9.093       14.365 to 14.301
ss_hot   8.511 to 8.513       13.355 to 13.383
ff_cold  11.810 to 11.744     18.409 to 18.429
=======  ===================  ===================

The slower loop (crossover 0.61 MHz at tt against 4.8 MHz before) comes from the added gate area
on the mirror gates. The bandgap's output current times a res_high_po_0p69 dummy, from an
operating-point deck at tt, moves by -0.68 % at -40 C and +0.18 % at 105 C against 32.5 C.

Flash, DAC and bias generator
=============================

Design
------

Each input pin carries its own res_high_po_1p41 string of six 6.25 kohm units, fed at the top by
a self-cascoded pfet_01v8_lvt source and at the bottom by a matching nfet_01v8 sink, both
mirrored from the 10 uA that cestra_bias delivers. The lower device of every mirror is l=12,
because the reference's own mismatch scales all four thresholds. The pin sits at the middle of
its string, so comparator k compares vinp - a(k) with vinn + a(k) and the thresholds follow the pins' own common
mode. The outer comparators take the string ends (three units from the pin). The inner ones take
the taps one unit from the pin through a further 102 um of the same resistor, so that all four
reach their comparators with the same delay from the pins.

The comparator is a StrongARM latch with one nfet_01v8 input pair (6/0.25) and an SR latch.
Each input also drives a cancellation device whose source and drain sit on the clock, so a
comparator far from its threshold no longer draws more gate charge from one input than from the
other at the clock edge. The decisions are retimed by sky130_fd_sc_hd__dfxbp_1, whose Q and Q_N
each drive the nor2_2 of one DAC switch gate. Each nor2_2 also waits for its partner's gate, so
every unit makes before it breaks on both edges, and the make edge is one nor2 after a flip-flop
output whichever way the bit goes. The output pins q0 to q3 hang on a buf_1 each, because the
back end's load on Q would otherwise slow the rising bits alone.

The DAC has four cascoded pfet_01v8 unit sources of 31.25 uA (100/5 each), lvt steering switches
and matched cascoded sinks of 62.5 uA a side. Each cascode gate is a diode at the cascodes' own
density on a res_high_po_0p69 drop, 0.37 V for the sources and 0.48 V for the sinks. Because the
bias current times that resistance is flat, the sources and sinks keep the same drain voltage at
every corner, and the cascodes take what is left.

The reference current (15.625 uA from cestra_bias) enters a cascoded nfet_01v8 diode, and copies
of it feed the pmos diode xpref and the pcas diode. Every nmos mirror device, the reference, its
two copies and the eight sink devices, is 12/6 over its own 4.7 kohm res_high_po_2p85 (73 mV of
degeneration). The area and the degeneration hold the full scale's own sigma (the four units over
the reference input) near 0.5 %, and halve the mirror's noise current. The pmos diode reaches the
units' common gate pref through 12 kohm of res_high_po_0p69, and a pfet_01v8 capacitor of
2000 um2 on pref adds to the units' own 2000 um2 of gate, which puts a pole near 300 kHz on pref.
Because pref is common to every unit, noise on it is common mode at the middle code but
differential at the end codes, where all four units push into one summing node. A larger filter
resistor lowers the noise little, since its own noise integrates to kT/C on pref, and it delays
the units' start-up behind the sinks', which have no filter. With 48 kohm the whole stage had not
recovered 1.2 us after the supply ramp (doc/notes/dac-filter-startup.rst).

The dither cell is an eighth of a unit (3.906 uA, a 12.5/5 source with a 2.5/0.5 cascode and a
1/0.35 steering pair), fed from pref and pcas like the units. Each side's sink carries a fifth
device of 1.5/6 over 37.6 kohm, so half the dither current leaves each summing node and the net
common-mode current stays as small as for the units. The cell's pair is driven like a unit's, so
it makes before it breaks.

The bias generator is a current-mode bandgap with one amplifier loop, whose output current times
a res_high_po resistance is flat over temperature. Its mirrors are pfet_01v8_lvt of l=12 at w/l 2
(24/12 for 10 uA), its amplifier pair is nfet_01v8_lvt 200/2, and each bandgap resistor is two in
parallel, so that its output current varies little from one die to the next. The flash strings
and the DAC take their currents from the same core mirror through separate output devices, so
the flash thresholds and the DAC full scale move together with the generator's own error.

Dither register
^^^^^^^^^^^^^^^

The dither bit comes from a Fibonacci shift register of fourteen sky130_fd_sc_hd__dfrtp_1, a last
stage of dfrbp_1 and one xnor2_1 (subcircuit cestra_dither in spice/cestra_flash.spice), which
follows x^15 + x^14 + 1 with xnor feedback. cestra/dither.py states the polynomial, the seed and
the sequence, and the model reads the sequence from there. The register is an instance of the top
cell beside cestra_flash, clocked from the clock pin through a clkbuf_2 of its own (fifteen clock
pins of 1.8 fF and about 20 fF of wire), so the flash's clock net does not carry it and the
testbenches of the flash path can leave it out. Its last stage changes on the same clock edge as
the code bits, and its Q and Q_N reach the dither cell through two cross-coupled nor2_1, as the
code bits do, with the pin dither on a buf_1. dfrtp_1 is the smallest kit flip-flop with a reset
(28 transistors against 24 for dfxtp_1, which cannot be seeded within one clock period), and the
register with its driver and clock buffer holds 452 transistors.

The active-low reset rstb clears every stage, which is the seed 0. xnor feedback keeps the
all-zero state on the sequence, and the all-one state is the one that the register never reaches
and never leaves. The testbenches release rstb through a kit buffer a quarter of a period before
the first rising clock edge once the supply is up. With a dither bit of 1 the cell steers into
sn, as a code bit does. The top cell brings the last stage out on the pin dither, which the
digital back end reads.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Direction
     - Function
   * - rstb
     - input
     - Active-low asynchronous reset of the dither register. It must stay low until the supply is
       up and rise before the clock edge on which the sequence starts
   * - dither
     - output
     - The register's last stage, which steers the dither cell into sn when high

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Testbench
     - Circuit and stimulus
     - Prints
   * - benches/comparator.sp
     - cestra_flash with cestra_bias, pins driven through 50 ohm at the input common mode cm
       (default 0.90 V). Static thresholds by Newton steps on the comparator inputs, delay at
       +-10 mV around each threshold, then a -1 dBFS tone at clock x 25/128 phased so that each
       threshold is crossed rising and falling at the second clock edge
     - delay_ns, threshold_error_mv, dynamic_threshold_error_mv, common_delay_ns,
       pin_current_ua
   * - benches/dac_switching.sp
     - cestra_flash and cestra_dither driving cestra_dac, clocked through the top cell's two
       clock buffers, bias from cestra_bias, summing nodes held at (2 cm + vdd/2)/3 through 200 ohm
       with 1 pF, every code bit toggling every second period, 16 periods
     - pc_jump_rise_mv, pc_jump_fall_mv, overlap_rise_ps, overlap_fall_ps, step_rise_ps and
       step_fall_ps (clock edge to the half step of the DAC's differential current on a rising and
       a falling code), skew_ps (their difference), dither_lag_ps (the dither cell's first make
       edge less the code bits' on the same clock edge)
   * - benches/dac_headroom.sp
     - cestra_dac and cestra_bias, summing nodes at (2 cm + vdd/2)/3, operating point
     - headroom_mv (worst vds - vdsat of every device that must stay saturated, switches left
       out), and each device's margin as text
   * - benches/flash_mismatch.sp
     - cestra_flash and cestra_bias, one mismatch sample, thresholds by Newton steps
     - thresholdK_error_mv, thresholdK_residual_mv (after the common scale), scale_error_pct
   * - benches/dac_mismatch.sp
     - cestra_dac and cestra_bias, one mismatch sample, each unit moved alone from sp to sn,
       the DAC's reference input metered
     - unitK_ua, unitK_error_pct (deviation from the four units' mean, times sqrt(4/3)),
       full_scale_ua, reference_ua, full_scale_error_pct (the four units over eight times the
       reference input, less one)
   * - benches/dac_noise.sp
     - cestra_residue wired as the leakage bench's residue path (trim code 3, switch gates held
       by levels, dither cell split), .noise from 10 kHz to the band edge at codes 0, 2 and 4
     - noise_1mhz_codeK_nv (density at 1 MHz), noise_band_codeK_uv (rms over the band)
   * - tests/test_dither.py
     - cestra_dither alone with its driver in ngspice at tt, 10 ns clock through a clkbuf_4,
       rstb released before the first edge, 40 clocks; and the register's cells read from the
       netlist
     - pass if the sampled bits equal cestra.dither.sequence, the driver overlaps on both edges,
       and the chain, taps, reset values and output follow cestra.dither

The dynamic threshold error is the worst deviation of any of the eight crossings from its ideal
level after the input is delayed by one common delay, fitted by least squares over the eight,
because a delay common to all four thresholds is absorbed by the trim search's measured path
delay. It includes the static error.

Results
-------

Every figure below comes from the schematics, run by ngspice 45 through the project's corner
headers, except the DAC noise and the leakage runs under Dither, which contain the residue
amplifier and simulate its netlist extracted from the drawn layout. The limits are the specification's 1.5 ns and 8 mV and the
architecture's budgets (10 mV threshold error, 0.5 uA pin current, 0.3 % unit mismatch).

Comparator testbench
^^^^^^^^^^^^^^^^^^^^

Run by ``signoff sim`` on a scratch configuration that adds rows at cm = 0.85 and 0.95 V to the
locked comparator_delay row (0.90 V), at tt, ss_cold, ss_hot and ff_cold in both modes. Delay is
the worst of the four comparators and both signs. Static and dynamic are the worst threshold
errors, and the common delay is the one fitted to the eight crossings.

Fast mode (100 MHz clock, 19.53 MHz tone):

=======  ======  ==========  ===========  ============  =================  ================
Corner   cm (V)  Delay (ns)  Static (mV)  Dynamic (mV)  Common delay (ns)  Pin current (uA)
=======  ======  ==========  ===========  ============  =================  ================
tt       0.85    0.392       1.24         5.06          1.283              0.134
tt       0.90    0.354       1.21         4.70          1.262              0.111
tt       0.95    0.330       1.19         4.31          1.236              0.094
ss_cold  0.85    0.606       1.49         6.83          1.521              0.145
ss_cold  0.90    0.518       1.45         6.49          1.506              0.174
ss_cold  0.95    0.471       1.40         6.00          1.475              0.209
ss_hot   0.85    0.486       3.29         8.66          1.544              0.101
ss_hot   0.90    0.448       3.24         8.32          1.526              0.098
ss_hot   0.95    0.425       3.19         7.86          1.508              0.157
ff_cold  0.85    0.316       2.56         4.27          1.056              0.194
ff_cold  0.90    0.273       2.56         3.63          1.042              0.167
ff_cold  0.95    0.247       2.56         2.75          1.015              0.140
=======  ======  ==========  ===========  ============  =================  ================

Slow mode (50 MHz clock, 9.77 MHz tone):

=======  ======  ==========  ===========  ============  =================  ================
Corner   cm (V)  Delay (ns)  Static (mV)  Dynamic (mV)  Common delay (ns)  Pin current (uA)
=======  ======  ==========  ===========  ============  =================  ================
tt       0.85    0.399       1.24         2.26          1.269              0.134
tt       0.90    0.358       1.21         2.11          1.254              0.111
tt       0.95    0.325       1.19         1.93          1.237              0.094
ss_cold  0.85    0.610       1.49         3.03          1.515              0.145
ss_cold  0.90    0.518       1.45         2.90          1.504              0.174
ss_cold  0.95    0.467       1.40         2.65          1.480              0.209
ss_hot   0.85    0.490       3.29         4.73          1.550              0.101
ss_hot   0.90    0.449       3.24         4.50          1.535              0.098
ss_hot   0.95    0.425       3.19         4.16          1.521              0.157
ff_cold  0.85    0.316       2.56         4.26          1.053              0.194
ff_cold  0.90    0.270       2.56         3.88          1.037              0.167
ff_cold  0.95    0.249       2.56         3.39          1.005              0.140
=======  ======  ==========  ===========  ============  =================  ================

These two tables were run before the bias generator and the flash mirrors were resized for
matching. After that change the testbench was run again only at cm = 0.85 V, at ss_hot (delay
0.491 ns, static 3.31 mV, dynamic 9.49 mV fast and 4.87 mV slow, pin current 0.103 uA) and at
ff_cold (0.316 ns, 4.75 mV, 5.78 mV fast and 6.32 mV slow, 0.197 uA). The other entries were not
rerun.

With the dither register on the flash's clock net the testbench was run again at cm = 0.85 V in
fast mode, at ss_cold (delay 0.631 ns, static 0.63 mV, dynamic 4.69 mV, pin current 0.128 uA) and
at ss_hot (0.492 ns, 3.31 mV, 9.46 mV, 0.103 uA).

With the dither register in the top cell on its own clock buffer and the dfxbp_1 retiming, the
testbench was run again in fast mode at ss_cold and ss_hot, cm 0.85 and 0.95 V:

=======  ======  ==========  ===========  ============  =================  ================
Corner   cm (V)  Delay (ns)  Static (mV)  Dynamic (mV)  Common delay (ns)  Pin current (uA)
=======  ======  ==========  ===========  ============  =================  ================
ss_cold  0.85    0.601       0.63         4.93          1.538              0.128
ss_cold  0.95    0.465       0.60         4.12          1.481              0.189
ss_hot   0.85    0.485       3.31         9.51          1.559              0.103
ss_hot   0.95    0.422       3.27         9.12          1.527              0.149
=======  ======  ==========  ===========  ============  =================  ================

Before the changes above, the same testbench printed 1.281 ns at ss_cold, 0.85 V, fast mode.
The dynamic figure did not exist, and an AC run then gave tap delays of 1.157 and 0.424 ns at tt.

Tap delays
^^^^^^^^^^

benches/flash_taps.sp (AC at the fast tone, clock held low, cm = 0.90 V):

=======  ===============  ===============  ==========  ==========
Corner   Outer taps (ps)  Inner taps (ps)  Outer gain  Inner gain
=======  ===============  ===============  ==========  ==========
tt       1082             1083             0.988       0.991
ss_cold  1253             1264             0.984       0.987
ss_hot   1374             1363             0.983       0.986
ff_cold  838              849              0.991       0.994
=======  ===============  ===============  ==========  ==========

The remaining dynamic error is mostly the gain of the string's RC at the tone (1.7 % at ss_hot,
6.5 mV at the outer thresholds) on top of the static error.

DAC switch drivers
^^^^^^^^^^^^^^^^^^

benches/dac_switching.sp, fast mode, cm = 0.90 V, with the dfxbp_1 drivers and the dither
register on its own clock buffer. Step is the time from the flash's clock edge to the half step
of the DAC's differential current with all four code bits rising or falling, and skew is the
rising figure less the falling one. The dither lag is the dither cell's first make edge less the
code bits' on the same clock edge, negative when the dither steps first.

=======  =========  =========  =========  ============  ===========  ===============
Corner   Rise (ps)  Fall (ps)  Skew (ps)  Overlap (ps)  Jump (mV)    Dither lag (ps)
=======  =========  =========  =========  ============  ===========  ===============
tt       503.6      497.6      5.94       238.3, 237.0  42.9, 43.4   -259.6
ss_cold  721.7      721.0      0.69       324.9, 323.6  29.6, 30.5   -453.1
ss_hot   728.8      726.4      2.44       313.8, 311.4  42.4, 43.1   -360.6
ff_cold  361.0      364.0      -3.03      195.2, 194.5  44.6, 46.7   -201.4
=======  =========  =========  =========  ============  ===========  ===============

Overlap and jump (the cascode node's) are given for a rising and a falling bit.

The same deck at tt with a 5 ps time step instead of 10 ps read 503.5 and 498.9 ps, a skew of
4.56 ps. With the output pin on the dfxbp_1's Q, unbuffered, the testbench gave a skew of 99.0 ps
at tt (doc/notes/dac-step-skew.rst). The dither register's clock buffer carries a lighter net than
the flash's, so the dither cell steps 0.20 to 0.45 ns before the code bits, within the same
period.

Offset, bias generator and DAC
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Result
     - Limit
   * - offset, 40 fixed-seed samples at tt, fast mode
     - offset_mv sigma 4.51 mV (5.44 mV before)
     - 8 mV
   * - bias, tt, ss_cold, ss_hot, ff_cold, 1 us and 1 ms ramps
     - settle_us at most 0.90 us (ss_hot, 1 us ramp), pm_deg 62.11 (ss_cold) to 69.91 (ss_hot)
     - 10 us, 45 deg
   * - output current times a res_high_po_0p69 dummy, tt, -40 to 105 C (operating-point deck)
     - -0.68 % and +0.18 % against 32.5 C
     - +-2 %
   * - dac_switching, tt, ss_cold, ss_hot, ff_cold, fast mode, before the dither and the
       reference filter
     - overlap 194.7 ps at least (fall, ff_cold). At ss_cold 333 ps (rise) and 324 ps (fall),
       cascode node jump 25.1 mV (rise) and 30.0 mV (fall), and up to 46.9 mV at ff_cold. The
       first build's flash and DAC gave 94 and -21 ps, 70 and 280 mV at ss_cold
     - overlap above 0
   * - dac_switching, ss_cold and ff_cold, fast mode, with the dither register and the filtered
       reference
     - overlap 194.5 ps (fall) and 200.3 ps (rise) at ff_cold, cascode node jump 38.1 mV (rise)
       and 47.6 mV (fall). At ss_cold 333.0 ps (rise) and 323.6 ps (fall)
     - overlap above 0
   * - dac_headroom, tt, ss_cold, ss_hot, ff_cold at cm 0.85 and 0.95 V
     - 128.3 mV worst (xncopy1 at ss_cold), 139.8 mV at ss_hot (xnref), 176.3 mV at tt,
       186.5 mV at ff_cold. Common-mode current -0.28 to 0.13 uA a side at the middle code with
       the dither cell split. Before the degeneration 163.2 mV (xnrefc at ss_hot)
     - 100 mV, 2 uA
   * - dac_mismatch, 30 samples at tt
     - unit error sigma 0.259, 0.197, 0.271 and 0.246 %. Full scale over the reference input
       0.475 % sigma, mean -0.31 % (124.7 uA against 125 uA)
     - 0.3 %, 1 %
   * - dac_headroom on a copy with tests/faults/dac_unit_half_width.patch applied, tt, ss_cold,
       ss_hot, ff_cold
     - dac_common_current_n -15.46, -14.35, -13.16 and -18.25 uA (worse of 0.85 and 0.95 V), so
       the fault is caught at every corner
     - 2 uA
   * - flash_mismatch, 30 samples at tt
     - residual sigma 0.63, 0.35, 0.31 and 0.64 mV (thresholds -375 to +375 mV). The raw errors
       are 3.05, 1.06, 1.01 and 2.98 mV sigma, and the common scale varies by 0.785 % sigma. The
       same figures with the dither register held in reset, and again with the register in the
       top cell and the dfxbp_1 retiming
     - 2 mV proposed, scale 1 %

The proposed 2 mV on the residual threshold sigma is a quarter of the specification's 8 mV
comparator offset, so that the string and its mirrors add less than 3 % to the random threshold
error that the stage-2 headroom must absorb.

The common scale comes from the bias generator's own mismatch and that of the flash reference
mirrors. The DAC full scale follows the same core mirror through xpdac, so it moves with the
thresholds, and the quantizer's loss of gain and the DAC's gain partly cancel. The DAC adds the
mismatch of its own reference mirror, which the row dac_full_scale holds to 1 % sigma against the
DAC's reference input. With 4/2 devices and no degeneration an operating-point deck on 60 seeds
at tt, outside the signoff benches, gave 1.47 % for the DAC full scale. The 12/6 devices over
4.7 kohm give 0.475 % on the testbench's 30 seeds.

The unit errors moved from 0.21 to 0.24 % to 0.22 to 0.29 % on the testbench's 30 seeds when the
DAC gained its cascode-bias resistors. The kit draws each instance's mismatch in netlist order, so
the seeds now fall on other values. The same operating point on 100 seeds gave 0.236 % before and
0.223 % after, and the cascodes and switches contributed nothing measurable.

DAC noise
^^^^^^^^^

benches/dac_noise.sp, run by ``signoff sim`` at each corner in both modes with the amplifier
extracted and the other blocks as schematics. Each entry gives the figure before the reference
filter and the degeneration, then after. The band runs from 10 kHz to 20 MHz in fast mode and to
10 MHz in slow mode. Codes 0 and 4 give the same figures within 0.1 %.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Codes 0 and 4, 1 MHz (nV/rtHz)
     - Code 2, 1 MHz (nV/rtHz)
     - Codes 0 and 4, band (uV rms)
     - Code 2, band (uV rms)
   * - tt, fast
     - 333 to 113
     - 87.1 to 64.9
     - 879 to 658
     - 642 to 612
   * - tt, slow
     - 337 to 122
     - 96.7 to 78.0
     - 836 to 613
     - 585 to 564
   * - ss_cold, fast
     - 362 to 112
     - 92.0 to 60.9
     - 853 to 562
     - 553 to 512
   * - ss_cold, slow
     - 366 to 119
     - 100.5 to 73.1
     - 814 to 522
     - 499 to 468
   * - ss_hot, fast
     - 332 to 119
     - 100.6 to 81.6
     - 1013 to 826
     - 813 to 788
   * - ss_hot, slow
     - 343 to 139
     - 122.9 to 108.8
     - 969 to 784
     - 757 to 740
   * - ff_cold, fast
     - 321 to 108
     - 78.0 to 52.0
     - 748 to 472
     - 456 to 418
   * - ff_cold, slow
     - 322 to 111
     - 81.8 to 58.2
     - 712 to 429
     - 399 to 370

The end codes carry about 240 uV rms more than the middle code at every corner and mode (601 uV
at tt in fast mode and 604 uV at ss_hot before), mostly the filter's kT/C noise on pref times the
units' transconductance into the feedback resistor. With the 48 kohm filter that was first tried
the figure was 177 uV, but the stage's power-up then failed (doc/notes/dac-filter-startup.rst).
ngspice's per-device summary at tt in fast mode with that filter (transistors only, resistors are
not itemized) put the DAC's transistors at 9.8 % of the output noise power at code 2, most of it
the unit sources' own thermal noise (about 70 uV rms each) and the sinks' (about 43 uV each),
which are there at every code. The amplifier makes 74 to 79 % of the output noise. A -1 dBFS input
tone over the code-2 band noise divided by the gain of 2 gives 60.2 dB at tt in fast mode, still
short of the architecture's 62 dB thermal line, which the amplifier's noise now sets.

Dither
^^^^^^

tests/test_dither.py simulates cestra_dither with its driver at tt (1.8 V, 27 C, 100 MHz clock),
releases rstb a quarter period before the first edge, and samples the dither pin in every period
of 40. The bits equal cestra.dither.sequence(40), and the driver overlaps its two gates by
316.1 ps on the first rising and 312.0 ps on the first falling dither edge (235.7 and 232.9 ps
with the inv_1 driver). A copy of that deck clocked through a clkbuf_2 with a 10 ps time step puts
the make edge 399.6 ps after the clock edge on a rising dither bit and 394.9 ps on a falling one. The same test reads
the register's cells from the netlist and checks the chain, the taps, the reset values and the
output pin against cestra/dither.py.

The leakage testbench was run by ``signoff sim`` with the amplifier extracted, with the dither
running from reset, against the runs of the same testbench on commit 5a3f8c2 (no dither, the
unfiltered DAC reference). The ff_cold slow-mode figure before is the CI run's in the README.

.. list-table::
   :header-rows: 1

   * - Run
     - Trim code
     - leakage_pct
     - residue_peak_pct
     - power_mw
   * - tt, fast, before
     - 3
     - 2.313
     - 53.08
     - 4.115
   * - tt, fast, with the dither
     - 3
     - 2.783
     - 58.13
     - 4.163
   * - tt, fast, rstb held low in a copy of the testbench (dither cell on sp)
     - 3
     - 2.369
     - 60.12
     - 4.154
   * - tt, fast, cm 0.85 V, before
     - 3
     - 2.102
     - 52.82
     - 4.112
   * - tt, fast, cm 0.85 V, with the dither and the 48 kohm filter
     - 3
     - 2.413
     - 57.89
     - 4.159
   * - ss_cold, fast, CI run before
     - not recorded
     - not recorded
     - 56.2
     - not recorded
   * - ss_cold, fast, with the dither
     - 1
     - 7.726
     - 62.03
     - 3.389
   * - ff_cold, slow, CI run before
     - 6
     - 12.25
     - 68.4
     - not recorded
   * - ff_cold, slow, with the dither
     - 6
     - 13.13
     - 72.70
     - 3.047

The dither cell adds 31 mV at the residue (3.9 uA into 8 kohm, less the half that the sinks take
from each side), 6 % of stage-2 full scale. Held on one side it raises the residue's peak at tt
from 53.1 to 60.1 %. Running from reset its bit is high in 94 of the 128 measured periods, and the
peak reads 58.1 % at tt, 62.0 % at ss_cold in fast mode and 72.7 % at ff_cold in slow mode,
within the architecture's 85 %. The
leakage testbench fits the input tone without removing the dither, which the digital back end
subtracts, so the running dither's projection on the tone over 128 periods adds to leakage_pct
(2.783 % against 2.369 % with the register held, at tt in fast mode).

The whole-stage power-up testbench (benches/powerup_stage.sp, ss_cold) recovers in both modes with
the dither register and the 12 kohm filter: the summing nodes sit at 0.892 V (fast) and 0.891 V
(slow) between 2.2 and 2.5 us. With the register in the top cell and the dfxbp_1 drivers they sit
at 0.894 V (fast) and 0.892 V (slow).

Register placement
^^^^^^^^^^^^^^^^^^

With the register inside cestra_flash, every transient that contained the flash paid for its
transistors (doc/notes/dither-register-cost.rst). The trim search's path deck now leaves it out
and loads d0 to d3 with the stage testbench's 10 fF. The trim search and the leakage testbench were
run by ``signoff sim`` at tt, cm = 0.90 V, amplifier extracted, on the commit before the move
(a53d18a) and on this revision. The fast-mode search is the leakage testbench's own, and the
slow-mode one is ``signoff sim tools/crossings.toml trim_search``.

.. list-table::
   :header-rows: 1

   * - Run
     - Trim code
     - Ideal code
     - Path delay (ns)
     - leakage_pct
     - residue_peak_pct
     - power_mw
   * - fast, before
     - 3
     - 2.98
     - 16.74
     - 3.347
     - 58.34
     - 5.075
   * - fast, after
     - 3
     - 2.89
     - 16.62
     - 0.554
     - 60.23
     - 5.084
   * - slow, before
     - 3
     - 3.17
     - 31.69
     - not run
     - not run
     - not run
   * - slow, after
     - 3
     - 3.12
     - 31.57
     - not run
     - not run
     - not run

The decks of the fast-mode leakage run after the move were rerun alone under /usr/bin/time. The
path transient took 63.7 CPU s, against 212.8 s with the register and 70.0 s before it existed
(doc/notes/dither-register-cost.rst), and the stage transient 312.1 s against 325.3 s. Read with
ps every 3 s during the signoff runs above, on the shared machine under other load, the path
transient took 223 s before and 97 s after in fast mode and 279 s and 95 s in slow mode, and the
stage transient 301 s before and 291 s after. The whole stage still holds the register, so its
transient costs about as much as before.

The path delay moved by -0.12 ns in both modes, the sum of the buffered output pins, the
matched driver edges and the lighter flash clock net, and the search kept code 3. The leakage fell
from 3.35 % to 0.55 % at tt in fast mode, and the power agrees within 0.01 mW. Both revisions
carry the same amplifier. The leakage was not rerun at the other corners or in slow mode.

Residue offset
^^^^^^^^^^^^^^

The residue offset testbench (benches/residue_offset.sp, DAC at the middle code with the dither
cell split, tt) was run by ``signoff sim`` with the amplifier extracted. On the row's 20 samples
its 3 sigma reads -35.78 mV in slow mode and 31.5 mV in fast mode, against 35 mV. The DAC's new
devices come before the amplifier in the netlist, and the kit draws each instance's mismatch in
netlist order, so every sample of the amplifier changed. On 60 samples in slow mode the sigma is
8.87 mV (3 sigma 26.6 mV), and 8.57 mV with the DAC of commit 5a3f8c2 in the same testbench, so
the spread did not move. The DAC headroom testbench's operating point with mismatch on, 20 seeds at tt outside signoff,
gives a differential current between the summing nodes of 0.21 uA sigma, against 0.33 uA before, about
3.4 mV at the residue. The row stands in signoff/pending.

Crossings
^^^^^^^^^

The bias and dac_headroom testbenches were run with ``signoff sim tools/crossings.toml`` at
each crossed corner of that file, bias at both ramps and dac_headroom at cm 0.85 and 0.95 V,
with the resized bias generator and the resistor-biased DAC cascodes. Every figure met its limit.
Settle_us is that of the 1 us ramp (0 at every 1 ms ramp), and the headroom is the worse of the
two common modes.

==================  =============  ===========  =============  =====================
Corner              Bias pm (deg)  Settle (us)  Headroom (mV)  Common current (uA)
==================  =============  ===========  =============  =====================
ss_cold_rclow       63.3           0.63         148.5          -1.23
ss_hot_rclow        70.5           0.76         137.9          0.28
ff_hot_lowv         70.8           0.71         145.9          0.36
ff_hot_lowv_rchigh  70.4           0.87         131.0          0.32
ff_cold_rchigh      62.9           0.71         218.2          0.18
sf_cold             62.5           0.74         157.4          -1.05
fs_cold             63.7           0.74         171.0          -0.64
==================  =============  ===========  =============  =====================

The comparator was run earlier, once each in fast mode at cm 0.85, 0.90 and 0.95 V, at the kit's
crossed corners (ss with res and cap low at 1.71 V and -40 C, ff with res and cap high at 1.71 V
and 105 C, and sf and fs at 1.8 V and 27 C), before the bias generator and the flash mirrors were
resized, and was not rerun. The bias and headroom columns below come from that earlier build.

================  ==========  ===========  ============  ========  =============  ===========
Corner            Delay (ns)  Static (mV)  Dynamic (mV)  Pin (uA)  Bias pm (deg)  Headroom
================  ==========  ===========  ============  ========  =============  ===========
ss, RC low, cold  0.641       0.53         2.61          0.287     76.2           146 mV
ff, RC high, hot  0.348       2.63         2.77          0.219     83.3           126 mV
sf                0.346       0.31         3.77          0.146     79.6           144 mV
fs                0.453       1.66         5.62          0.183     80.4           147 mV
================  ==========  ===========  ============  ========  =============  ===========

Each comparator entry is the worst of the three common modes, and settle_us was 0 at every
crossed corner and ramp in that build.

Effect on the trim search
^^^^^^^^^^^^^^^^^^^^^^^^^

These runs were made on the first build's delay line and amplifier, before the residue-path
parent existed, in a copy of the project whose leakage bench had only the amplifier's instance
completed (both new pins on the sense node). ``signoff sim`` of the leakage bench gave:

===============  =====================================  =====================================
Corner and mode  Flash, comparator, DAC and bias of      This revision
                 the first build
===============  =====================================  =====================================
tt, fast         code 3, path 15.87 ns, 3.30 %           code 4, path 16.71 ns, 3.44 %
ss_hot, fast     code 1, 6.08 % (recorded)               code 1, path 16.92 ns, 2.35 %
ff_cold, fast    code 7, path 15.84 ns, 4.41 %           code 7, path 16.37 ns, 12.58 %
ff_cold, slow    not run                                 code 7, path 31.57 ns, 12.48 %
===============  =====================================  =====================================

The first-build figure at ss_hot is the one recorded in the project's results, not rerun here.
The path transient of the trim search, rerun at tt with one block changed at a time, splits the
0.84 ns of added path delay into about 0.39 ns from the matched tap delays and 0.12 ns from the
DAC, while the comparator's larger input load and the lighter string ends account for the rest.
At ff_cold the search already picked the last code, so the added delay raises the leakage there
from 4.41 % to 12.58 %. Every figure stays within the specification's 30 %, but the trim grid
had no spare code at ff_cold. The delay line was then refitted for the new path delay (1.71 ns
fast and 1.39 ns slow beyond 1.5 periods at tt) and its grid placed from the searched corners
(doc/lattice.rst, doc/trim_grid.rst). The leakage rows of the CI run named in the README are on
that line, with the amplifier extracted.

Residue amplifier
=================

cestra_ota is a fully differential folded cascode with an nfet_01v8_lvt input pair (400 uA a
side in fast mode), a class-A second stage (500 uA a side) and Miller compensation with a
nulling resistor. Each side's Miller capacitance is split in two: a direct capacitor from the
nulling node to its own output (0.78 pF) and a cross-coupled one to the other output (0.48 pF).
Differential signals see the difference (0.30 pF), which puts the differential crossover at 41
to 119 MHz in fast mode, and common-mode signals see the sum (1.26 pF), which holds the
common-mode crossover at 17 to 35 MHz. The common-mode loop senses the outputs through 40 kohm
and 0.2 pF per side at cm and compares cm with vcm in two error pairs that share their loads. The
first has split tails with about 3.8 kohm of degeneration between them and sets the crossover. The second
is bare and sees cm through a low-pass near 400 kHz, so it raises the loop's transconductance
at low frequency about fourfold without moving the crossover. Both feed the whole 450 uA of each
folding source through a 1:2.25 pfet mirror. The mirror's reference is cascoded by the folding
cascodes' own bias, so its drain sits at the folding node voltage. The current that the folding
sources must supply (sink plus half tail) and the error pairs' tails are all l=1 nmos mirrors of
ibias. In slow mode a second diode finger on ibias halves every current.

The three pairs are drawn as common-centroid quads in one well each. The input pair's bodies and
the low-frequency error pair's bodies tie to their tails, and the degenerated error pair's bodies
tie to the midpoint em of its degeneration.

Sizes
-----

Currents are for fast mode at tt. Every mirror runs at about 1 uA per square at l=1.

==============  ============================  ========  ==============================================
Device          Size (um)                     Current   Reason
==============  ============================  ========  ==============================================
xinp, xinn      w=213.3 l=0.18, lvt           400 uA    weak inversion, gm sets the input noise
xtail           w=800 l=1                     800 uA    mirror of ibias
xpcp, xpcn      w=113.4 l=0.35                450 uA    short, so the pc pole stays above the
                                                        common-mode crossover
xnsp, xnsn      w=50 l=1                      50 uA     least current that keeps the cascodes on,
                                                        to cut the sinks' noise
xpkp, xnkp      w=35 l=0.35 lvt, w=25 l=0.25  50 uA     folding cascodes
xn2p, xp2p      w=30 l=0.25, w=250 l=0.5 lvt  500 uA    second pole above 400 MHz into 1 pF and Rf
xccp, xccn      MIM 19.7 x 19.7               0.78 pF   direct Miller part
xcxp, xcxn      MIM 15.5 x 15.5               0.48 pF   cross-coupled Miller part
xm1, xm2        w=108 l=0.18, lvt             100 uA    degenerated error pair, sets the crossover
xne1, xne2      w=100.1 l=1                   100 uA    tails of xm1 and xm2
xrd1, xrd2      res_high_po_0p35 l=1          1.9 kohm  degeneration, 3.8 kohm in all
xm3, xm4        w=200 l=1, lvt                100 uA    low-frequency error pair, l=1 for matching
xne3            w=200.2 l=1                   200 uA    no more than the degenerated pair's tails
xrl, xcl        l=91 (100 kohm), w=100 l=4    about     low-pass before xm3, with xm3's own gate
                                              400 kHz
xpc, xpck, xpd  w=50.4, 67.2 lvt, 50.4        200 uA    1:2.25 reference of the folding sources
==============  ============================  ========  ==============================================

Noise
-----

With the delay line's capacitance on the summing nodes the amplifier's noise gain is about 4.6
at the band edge, so every device that adds current noise at the folding nodes counts as much as
the input pair. In the first build the input pair (150 uA a side) made 28 % of the residue path's
in-band output noise, the folding sinks (100 uA each, w=100, close to weak inversion) 30 % and the
folding sources 14 %. The pair now runs at 400 uA a side with its width scaled to stay in weak
inversion, so its gm is about 2.5 times higher. The sinks carry only 50 uA, which the cascodes
need to stay on, so their gm halves. The sources carry 450 uA at the same current per square, so
their gm rises less than the pair's. The amplifier's share of the output noise power falls by
4.8 to 6.6 dB over the corners and modes, least at ss_hot.

The figures come from a .noise run of the loop bench's circuit with the loop closed, the DAC at
its middle code (two cells each way), trim code 3 and 0.90 V input common mode, integrated from
10 kHz to the band edge (20 MHz fast, 10 MHz slow), with each device's contribution printed
(``noise v(voutp,voutn) vdrivep dec 20 10k FB 1`` and ``print all`` in the summary plot). The
first build is the schematic of d0a0fb9's amplifier in the same testbench.

Band edge
---------

The closed loop's transimpedance at the band edge is held against that of the feedback network
itself, which the loop bench measures on a second cestra_feedback instance whose summing side is
held at the summing nodes' operating point. band_edge_ratio is the magnitude of the first over
the second at 20 MHz (fast) or 10 MHz (slow), the worse of trim codes 0 and 7. It needs the
differential loop's crossover well above the band edge at the code with the most capacitance on
the summing nodes. With 0.65 pF of Miller capacitance and the first build's pair, the crossover
was 19 to 28 MHz at tt and the ratio 0.79. The larger pair and 0.30 pF of differential Miller
capacitance move it to 41 to 119 MHz in fast mode and 23 to 73 MHz in slow mode, where the ratio
is 1.00 to 1.09 over the corners. The ratio exceeds 1 at every corner, up to 1.094 at tt in fast
mode, so the closed loop peaks slightly at the band edge. The leakage bench and the model take the
closed-loop response from simulation, so the peak enters both.

Cf is not stepped with the trim code. The ratio holds the amplifier's share at every corner, and
the passive pole's own spread (15 MHz at ss_hot in fast mode) is already in the architecture's
SNDR stack, where stage-2 quantization with that pole still sums to 55.06 dB when the other lines
are met. A stepped Cf would add switches on the summing nodes, whose resistance and capacitance
the delay line's fit would have to carry.

Common-mode loop
----------------

Both loops share the Miller capacitors, so a smaller differential Miller capacitance would also
raise the common-mode crossover. The cross-coupled capacitors xcxp and xcxn separate the two:
they subtract from the direct ones for differential signals and add to them for common mode.

The output common mode under mismatch is set by current errors at the folding nodes and at pc,
above all by the threshold of the mirror reference xpc. Each error reaches the output divided by
the error amplifier's transconductance, which the crossover limits, because the degeneration that
holds the crossover also cuts the transconductance at DC. The error amplifier is therefore split
in two. The degenerated pair xm1 and xm2 alone sets the crossover, at 17 to 35 MHz extracted
(lowest at ss_hot in slow mode) against 31 to 51 MHz in the previous build, since both pairs
now share the 200 uA of the mirror reference and the mirror gains only 2.25. The bare pair xm3 and xm4 sees cm through xrl and the gate capacitance of xcl and
xm3, so above a few hundred kHz it drops out, and below it adds about four times the degenerated
pair's transconductance. The loop gain at 10 kHz rises from 25 to 35 dB to 39 to 45 dB, and the
sigma of the output common mode over 20 seeds falls from 13.1 to 2.3 mV in fast mode and from
9.4 to 2.6 mV in slow mode (extracted). The low-pass leaves a pole-zero pair below the
crossover, which costs a few degrees of margin and adds a slow tail to the large-signal recovery.
Its tail current is no larger than the degenerated pair's, so that the degenerated pair can
still absorb the bare pair's whole current while the low-pass recovers from an overload.

The input pair's tail still closes a local common-mode loop of the opposite sign through Rf and
the summing nodes, and its sign at DC is the subject of the design note Common-mode loop gain
negative at DC. The loop's phase therefore sits near -180 or +180 deg at 10 kHz, and the loop
bench folds both margins back into -180 to 180 deg. The large-signal bench
(benches/cm_recovery.sp) shows that the loop recovers from the cases that such a loop could
latch in.

Large-signal recovery
---------------------

cm_recovery runs the residue path as the top cell wires it (outputs joined to the feedback side,
cm joined to cmg) with the DAC held at its middle code. The driver overloads the input rail to
rail for 0.5 us, then steps the common mode to 0.6 V and to 1.2 V for 0.5 us each. The supply
then steps to the other end of its range and back, and the mode pin flips and returns. After each
event the settling time runs from its last edge to the last exit of the output common mode from
a 10 mV band around its final value. cm_recovered is 1 when every event settles within 500 ns at
a final value within 15 mV of vcm.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - inp, inn
     - Inputs (the summing nodes)
   * - outp, outn
     - Outputs
   * - cm
     - Common-mode sense node, the midpoint of the sense resistors and capacitors
   * - cmg
     - Gate of the error pair's input xm1. The parent joins cm and cmg, so the loop can be
       broken there
   * - vcm
     - Common-mode reference from cestra_bias
   * - ibias
     - 20 uA bias current input
   * - fast, fastb
     - Mode, fastb low halves the bias currents
   * - vdd, vss
     - Supply

Recorded runs
-------------

Every figure below names its run. "Extracted" is the amplifier as drawn by layout/cestra_ota.py
at commit f96aac7 and reduced by ``make layout``, and "schematic" is spice/cestra_ota.spice at the
same commit (``--schematic``). Later commits change only comments and documents. The delay line, DAC,
bias and feedback network are schematics in every run.

Loop gains
~~~~~~~~~~

``signoff sim -j 2 signoff/cestra.toml loop --corner tt,ss_cold,ss_hot,ff_cold --at fast=0,1 --at
cm=0.85,0.9,0.95``, extracted. Each figure is the worse of trim codes 0 and 7, fc_diff spans the
two codes and fc_cm is the lower of the two. dc_cm_db is the common-mode loop gain at 10 kHz.

=======  ====  ======  ===========  =========  ===============  ===========  ========  =============  ===========
Corner   Mode  CM (V)  pm_diff_deg  pm_cm_deg  band_edge_ratio  cm_error_mv  dc_cm_db  fc_diff (MHz)  fc_cm (MHz)
=======  ====  ======  ===========  =========  ===============  ===========  ========  =============  ===========
tt       fast    0.85         76.5       83.7            1.094         -1.6      42.3    63 to   79           27
tt       fast    0.90         76.6       83.7            1.093         -0.8      43.2    63 to   79           27
tt       fast    0.95         76.7       83.8            1.093         -0.1      43.9    64 to   80           27
tt       slow    0.85         76.9       76.6            1.076         -1.6      44.3    37 to   46           23
tt       slow    0.90         76.9       76.6            1.075         -0.9      44.8    37 to   46           23
tt       slow    0.95         76.9       76.7            1.075         -0.4      45.2    37 to   47           23
ss_cold  fast    0.85         83.7       87.2            1.038         -0.2      39.4    80 to   92           25
ss_cold  fast    0.90         83.8       86.8            1.037          0.8      41.1    80 to   92           24
ss_cold  fast    0.95         83.9       86.7            1.036          1.6      42.3    81 to   93           24
ss_cold  slow    0.85         79.1       80.2            1.025         -0.3      42.2    45 to   52           21
ss_cold  slow    0.90         78.8       80.2            1.024          0.5      43.1    45 to   53           21
ss_cold  slow    0.95         78.4       80.1            1.024          1.2      43.8    46 to   55           21
ss_hot   fast    0.85         75.2       83.9            1.011         -1.5      41.7    41 to   53           21
ss_hot   fast    0.90         75.3       83.9            1.010         -0.7      42.7    42 to   53           21
ss_hot   fast    0.95         75.4       83.9            1.010          0.0      43.5    42 to   54           21
ss_hot   slow    0.85         75.0       76.7            1.001         -1.6      44.0    23 to   30           17
ss_hot   slow    0.90         75.0       76.8            1.001         -1.0      44.6    23 to   30           17
ss_hot   slow    0.95         75.0       76.9            1.001         -0.4      45.1    23 to   30           17
ff_cold  fast    0.85         78.0       83.1            1.091         -1.8      42.7    97 to  118           35
ff_cold  fast    0.90         78.1       83.1            1.090         -1.1      43.5    97 to  119           35
ff_cold  fast    0.95         78.1       83.2            1.090         -0.4      44.1    98 to  119           35
ff_cold  slow    0.85         78.5       76.0            1.071         -1.6      44.3    61 to   71           32
ff_cold  slow    0.90         78.5       75.6            1.070         -1.1      44.8    56 to   72           31
ff_cold  slow    0.95         78.5       76.0            1.070         -0.5      45.1    60 to   73           31
=======  ====  ======  ===========  =========  ===============  ===========  ========  =============  ===========

The same command on the schematic (``--schematic``, 24 points) gave pm_diff_deg 76.2 to
85.5 deg, pm_cm_deg 77.7 to 87.6 deg (least at ff_cold in slow mode with 0.85 V), band_edge_ratio
1.002 to 1.089, dc_cm_db 39.5 to 45.2 dB, common-mode crossovers of 18 to 39 MHz and cm_error_mv
-1.9 to +1.3 mV. The extraction costs 0.8 to 1.9 deg of differential margin and 0.2 to 2.3 deg of
common-mode margin, and raises the output common mode by 0.1 to 0.3 mV.

Noise
~~~~~

The table and the model figures of this section come from the amplifier of 45cbed7, before the
low-frequency error pair. The .noise run was repeated on the extracted loop runs of f96aac7 at
0.90 V input common mode. At every corner and mode the total and the amplifier's share lie within
2 % of the table's "after" columns (427 and 271 uV rms at tt in fast mode, 565 and 412 uV rms at
ss_hot in fast mode), so the new pair, whose noise reaches both folding sources alike, adds no
differential noise. The model was not rerun.

In-band output noise of the residue path in uV rms, from the .noise run described in Noise, on
the run folders of 45cbed7's loop runs (extracted) against the first build's schematic amplifier
in the same testbench. Amp. is the amplifier's own share, and No DAC is the change of the total
without the DAC's share, which another change cuts separately. At 1 MHz the output density at tt
is 83 nV/rtHz in fast mode and 86 nV/rtHz in slow mode (87 and 97 before). The schematic
amplifier reads within 1.3 % of the extracted one at every point.

=======  ====  ============  ============  ===========  ===========  ==========  ===========
Corner   Mode  Total before  Total after   Amp. before  Amp. after   Amp. (dB)   No DAC (dB)
=======  ====  ============  ============  ===========  ===========  ==========  ===========
tt       fast           640           427          542          271        -6.0        -4.9
tt       slow           583           356          525          257        -6.2        -5.5
ss_cold  fast           554           401          445          231        -5.7        -4.3
ss_cold  slow           499           333          431          221        -5.8        -5.0
ss_hot   fast           823           571          734          420        -4.8        -4.0
ss_hot   slow           766           489          715          399        -5.1        -4.5
ff_cold  fast           450           324          340          161        -6.5        -4.9
ff_cold  slow           394           263          324          152        -6.6        -5.5
=======  ====  ============  ============  ===========  ===========  ==========  ===========

``signoff sim signoff/cestra.toml model --corner CORNER --at fast=F`` ran with the amplifier
extracted and the model as it stands at 5a3f8c2. The noise-only figure is -10
log10(10^(-sndr_db/10) - 10^(-sndr_without_noise_db/10)).

=======  ====  =======  =====================  ==========  ===========================
Corner   Mode  sndr_db  sndr_without_noise_db  Noise only  sndr_calibrated_here_db
=======  ====  =======  =====================  ==========  ===========================
tt       fast  55.405   57.385                 59.8        55.405
tt       slow  57.267   60.184                 60.4        57.267
ss_hot   fast  39.886   39.979                 56.6        55.62
=======  ====  =======  =====================  ==========  ===========================

The same command at tt in fast mode on a copy of the tree with the first build's amplifier
(schematic) gave 54.799 and 57.395 dB, a noise-only figure of 58.3 dB. The model takes the DAC's
noise at its end codes as well, where the DAC's reference mirror dominates, so the amplifier's 6
dB shows as 1.5 dB at tt until the DAC's own noise is cut. At ss_hot the recombination is held
from 1.8 V and 27 C and its error sets sndr_db, so the noise-only figure there rests on a
difference of 0.09 dB and is a rough one. It is well short of 62 dB, since the passive pole at
about 15 MHz lets the stage-2 filter lift the noise. With the recombination fitted at ss_hot the
model reads 55.62 dB, against 53.79 dB for the first build in the design review. No run reaches
the architecture's 62 dB thermal line. Each command's second run (decisions = "stage") stopped
on ``.param decisions={stage}`` before it simulated anything.

Linearity, start-up and recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extracted. hd3_dbc comes from ``signoff sim -j 2 signoff/cestra.toml hd3 --corner CORNER --at
fast=0,1 --at cm=CM`` (limit -50 dBc), at 0.85 V at ss_cold, where the previous build was worst,
and at 0.90 V elsewhere. The worst is -67.1 dBc, at ss_cold in slow mode with 0.85 V (-67.4 dBc
before). ss_cold at 0.90 and 0.95 V was not rerun.

=======  ======  ============  ============
Corner   CM (V)  Fast (dBc)    Slow (dBc)
=======  ======  ============  ============
tt       0.90    -75.1         -70.6
ss_cold  0.85    -74.3         -67.1
ss_hot   0.90    -74.1         -67.6
ff_cold  0.90    -78.9         -75.0
=======  ======  ============  ============

``signoff sim -j 2 signoff/cestra.toml cm_recovery powerup --corner ss_cold --at fast=0,1``,
extracted. Settling times are in ns. The low-frequency pair's low-pass adds a slow tail to every
event, so the settling times are longer than in the previous build (135.5 and 277.5 ns after the
overload, 19.4 and 10.3 ns after the input common-mode steps), but every event settles within the
row's 500 ns.

===============================  ==============  ==============
Figure (ss_cold)                 Fast mode       Slow mode
===============================  ==============  ==============
powerup_ok, output common mode   1, 0.856 V      1, 0.855 V
cm_recovered                     1               1
overload_settle_ns               294.5           296.4
cm_step_settle_ns                388.0           137.7
supply_settle_ns                 259.3           237.3
mode_settle_ns                   247.1           246.7
===============================  ==============  ==============

Mismatch
~~~~~~~~

``signoff sim -j 2 signoff/cestra.toml residue_offset --corner tt --at fast=0,1 --samples 20``,
extracted, 20 fixed seeds. The row output_cm_mismatch takes the mean plus or minus 3 sigma.

===========================  ============  ============  ==========
Figure                       Fast mode     Slow mode     Limit
===========================  ============  ============  ==========
residue_offset_mv, sigma     6.67          6.84
residue_offset_mv, 3 sigma   -20.1         -20.5         35
cm_error_mv, sigma           2.34          2.55
cm_error_mv, 3 sigma         -7.6          -8.4          15
===========================  ============  ============  ==========

A second draw of 20 seeds (``--seed 2``, extracted) gave a cm_error_mv sigma of 2.55 and 2.70
mV and 3 sigma of -10.0 mV in slow mode, and residue_offset_mv 3 sigma of 17.5 mV. The same
command on the schematic gave a cm_error_mv sigma of 2.83 and 2.98 mV (3 sigma -10.6 mV in slow
mode). The previous build read a sigma of 13.1 and 9.4 mV extracted. The devices' shares
are in the design note Output common mode under mismatch.

Supply current and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's own supply current is the sum of the currents of its pfets whose sources sit on
vdd, at the loop bench's operating point (schematic, trim code 0). At tt it is 2.50 mA in fast
mode and 1.30 mA in slow mode with 0.85 V input common mode (2.40 and 1.25 mA in the previous
build at 0.90 V and trim code 3), and at most 2.95 and 1.54 mA at ff_cold, against the
architecture's 3.5 mA and 1.8 mA. At the same operating points every device keeps at least 100
mV of vds beyond vdsat. The table gives the smallest margin over input common mode 0.85 and 0.95
V and the device that has it. The mode switch xswb, the slow-mode diode finger xnbx and the
gate capacitor xcl are left out. The low-frequency pair xm3 has the least margin at ss_cold in
fast mode, because its lvt source sits high and its drain shares pc with the mirror reference.

=======  ==============  ==============
Corner   Fast mode (mV)  Slow mode (mV)
=======  ==============  ==============
ss_cold  103 (xm3)       141 (xm3)
ss_hot   191 (xtail)     222 (xpc)
ff_cold  176 (xm3)       210 (xnsn)
tt       189 (xm3)       235 (xm3)
=======  ==============  ==============

Layout
~~~~~~

``signoff run -j 2 signoff/ota.toml`` ended SIGNOFF PASS: no DRC violation, LVS match (48
devices and 12 ports), 2293 fF of extracted wiring, pm_diff_extracted 75.0 to 83.8 deg over the
four corners in both modes, the planted gate swap caught by LVS, and 31266 um\ :sup:`2` of area.
Its loop runs took 10 to 71 s each (two at a time), and three of the eight (tt, ss_cold and
ff_cold in slow mode) found their operating point only through ngspice's transient fallback
(design note Extracted amplifier's operating point by transient fallback).

Whole stage
~~~~~~~~~~~

``signoff sim -j 2 signoff/cestra.toml leakage --corner tt --at fast=1``, extracted amplifier of
f96aac7: power_mw 5.203 (5.028 with 45cbed7's amplifier, limit 12 mW), leakage_pct 2.86 % at trim
code 3 (2.85 % before) and residue_peak_pct 55.4 %. The row leakage_cm_low's run at 0.85 V input
common mode gave 2.61 % and 5.194 mW. Slow mode was not run.

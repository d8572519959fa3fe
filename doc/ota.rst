Residue amplifier
=================

cestra_ota is a fully differential folded cascode with an nfet_01v8_lvt input pair (400 uA a
side in fast mode), a class-A second stage (500 uA a side) and Miller compensation with a
nulling resistor. Each side's Miller capacitance is split in two: a direct capacitor from the
nulling node to its own output (0.78 pF) and a cross-coupled one to the other output (0.48 pF).
Differential signals see the difference (0.30 pF), which puts the differential crossover at 41
to 119 MHz in fast mode, and common-mode signals see the sum (1.26 pF), which holds the
common-mode crossover at 31 to 51 MHz. The common-mode loop senses the outputs through 40 kohm
and 0.2 pF per side at cm, compares cm with vcm in an error pair with split tails and about 4.7
kohm of degeneration between them, and sets the whole 450 uA of each folding source through a
1:3 pfet mirror. The mirror's reference is cascoded by the folding cascodes' own bias, so its
drain sits at the folding node voltage. The current that the folding sources must supply (sink
plus half tail) and the error pair's tails are all l=1 nmos mirrors of ibias. In slow mode a
second diode finger on ibias halves every current.

Both pairs are drawn as common-centroid quads in one well each. The input pair's bodies tie to
its tail, and the error pair's bodies tie to the midpoint em of its degeneration.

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
xm1, xm2        w=108 l=0.18, lvt             150 uA    120 mV of vds margin on the tails at ss, -40 C
xne1, xne2      w=150.2 l=1                   150 uA    centres the extracted output common mode
xrd1, xrd2      res_high_po_0p35 l=1.4        2.4 kohm  degeneration, 4.7 kohm in all against 7.5
xpc, xpck, xpd  w=37.8, 50.4 lvt, 37.8        150 uA    1:3 reference of the folding sources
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
they subtract from the direct ones for differential signals and add to them for common mode. The
common-mode crossover stays at 31 to 51 MHz with 1.26 pF (about 52 MHz at tt in fast mode in the
first build), which allowed the error pair's degeneration to be shortened to half its length
(4.7 kohm between the split tails against 7.5 kohm). The output common-mode error per uA of
imbalance between the tails fell from about 10 to 5.5 mV.

The input pair's tail still closes a local common-mode loop of the opposite sign through Rf and
the summing nodes, and the larger tail (800 uA) strengthens it. The common-mode loop gain at
10 kHz is 25 to 35 dB over the corners and input common modes, a few dB below the first build's,
and its sign at DC is the subject of the design note Common-mode loop gain negative at DC. The
large-signal bench (benches/cm_recovery.sp) shows that the loop recovers from the cases that such
a loop could latch in.

The output common mode under mismatch is not yet within the architecture's 15 mV at 3 sigma.
The mirror to the folding sources and the error pair's tails set it (design note Output common
mode under mismatch).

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
at commit 45cbed7 and reduced by ``make layout``, and "schematic" is spice/cestra_ota.spice at the
same commit (``--schematic``). The delay line, DAC, bias and feedback network are schematics in
every run.

Loop gains
~~~~~~~~~~

``signoff sim signoff/cestra.toml loop --corner tt,ss_cold,ss_hot,ff_cold --at fast=0,1 --at
cm=0.85,0.9,0.95``, extracted. Each figure is the worse of trim codes 0 and 7, and fc_diff spans
the two codes. dc_cm_db is the common-mode loop gain at 10 kHz.

=======  ====  ======  ===========  =========  ===============  ===========  ========  ============
Corner   Mode  CM (V)  pm_diff_deg  pm_cm_deg  band_edge_ratio  cm_error_mv  dc_cm_db  fc_diff (MHz)
=======  ====  ======  ===========  =========  ===============  ===========  ========  ============
tt       fast    0.85         76.6       68.4            1.094         -8.6      28.4     63 to  79
tt       fast    0.90         76.6       68.6            1.093         -4.8      29.4     64 to  79
tt       fast    0.95         76.8       68.8            1.092         -1.4      30.1     64 to  80
tt       slow    0.85         76.9       57.8            1.076         -6.5      33.6     37 to  46
tt       slow    0.90         76.9       58.0            1.075         -4.4      34.2     37 to  46
tt       slow    0.95         76.9       58.2            1.075         -2.4      34.6     37 to  47
ss_cold  fast    0.85         83.8       73.3            1.037          1.8      25.5     80 to  92
ss_cold  fast    0.90         83.8       73.8            1.036          6.9      27.2     80 to  92
ss_cold  fast    0.95         83.8       74.0            1.035         11.2      28.3     81 to  93
ss_cold  slow    0.85         79.2       62.8            1.025         -0.6      31.2     45 to  53
ss_cold  slow    0.90         78.8       63.2            1.024          2.2      32.1     45 to  53
ss_cold  slow    0.95         78.3       63.4            1.024          4.6      32.8     46 to  53
ss_hot   fast    0.85         75.2       69.5            1.010         -6.0      28.8     41 to  53
ss_hot   fast    0.90         75.3       69.8            1.010         -2.4      29.9     42 to  53
ss_hot   fast    0.95         75.4       70.1            1.009          0.9      30.7     42 to  54
ss_hot   slow    0.85         75.0       58.6            1.001         -5.3      34.3     23 to  30
ss_hot   slow    0.90         75.0       58.8            1.001         -3.4      34.9     23 to  30
ss_hot   slow    0.95         75.0       59.0            1.001         -1.5      35.4     23 to  30
ff_cold  fast    0.85         78.1       67.1            1.092        -11.7      28.0     97 to 118
ff_cold  fast    0.90         78.1       67.3            1.091         -7.7      28.8     98 to 118
ff_cold  fast    0.95         78.2       67.4            1.090         -4.1      29.5     98 to 119
ff_cold  slow    0.85         78.5       56.9            1.071         -8.1      32.9     59 to  72
ff_cold  slow    0.90         78.6       57.1            1.070         -5.8      33.4     60 to  72
ff_cold  slow    0.95         78.6       57.3            1.070         -3.7      33.8     60 to  73
=======  ====  ======  ===========  =========  ===============  ===========  ========  ============

The same bench on the schematic at 0.85 and 0.95 V gave pm_diff_deg 76.2 to 85.4 deg, pm_cm_deg
57.3 to 75.6 deg (least at ff_cold in slow mode with 0.85 V) and band_edge_ratio 1.002 to 1.089,
so both loops keep at least 55 deg on the schematic. Its output common mode is 3.7 to 9.1 mV
higher than the extracted one (-2.7 to +17.2 mV, above 15 mV at ss_cold with 0.95 V in fast
mode). The error pair's tails are centred on the extracted netlist, which the rows judge. The
offset between the two netlists was not traced to a device.

Noise
~~~~~

In-band output noise of the residue path in uV rms, from the .noise run described in Noise, on
the run folders of the loop runs above (extracted) against the first build's schematic amplifier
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

Extracted. hd3_dbc comes from ``signoff sim signoff/cestra.toml hd3 --corner CORNER --at
fast=0,1 --at cm=CM`` (limit -50 dBc), at 0.85, 0.90 and 0.95 V at ss_cold and at 0.90 V
elsewhere. The worst is -67.4 dBc, at ss_cold in slow mode with 0.85 V.

=======  ======  ============  ============
Corner   CM (V)  Fast (dBc)    Slow (dBc)
=======  ======  ============  ============
tt       0.90    -75.5         -71.0
ss_cold  0.85    -74.5         -67.4
ss_cold  0.90    -79.2         -71.6
ss_cold  0.95    -78.8         -68.8
ss_hot   0.90    -75.0         -68.3
ff_cold  0.90    -79.0         -75.3
=======  ======  ============  ============

powerup and cm_recovery are the same command at ss_cold in both modes. Settling times are in
ns.

===============================  ==============  ==============
Figure (ss_cold)                 Fast mode       Slow mode
===============================  ==============  ==============
powerup_ok, output common mode   1, 0.862 V      1, 0.857 V
cm_recovered                     1               1
overload_settle_ns               135.5           277.5
cm_step_settle_ns                19.4            10.3
supply_settle_ns                 4.1             5.8
mode_settle_ns                   22.0            22.0
===============================  ==============  ==============

Mismatch
~~~~~~~~

``signoff sim signoff/cestra.toml residue_offset --corner tt --at fast=F --samples 20``,
extracted, 20 fixed seeds.

===========================  ============  ============  ==========
Figure                       Fast mode     Slow mode     Limit
===========================  ============  ============  ==========
residue_offset_mv, sigma     6.22          6.39
residue_offset_mv, 3 sigma   -21.5         -22.0         35
cm_error_mv, sigma           13.1          9.39
cm_error_mv, 3 sigma         -44.1         -32.6         15 (unmet)
===========================  ============  ============  ==========

Supply current and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's own supply current is the sum of its pfets' currents from vdd at the loop bench's
operating point (schematic, trim code 3). It is 2.40 mA in fast mode and 1.25 mA in slow mode at
tt with 0.90 V input common mode (1.90 and 1.00 mA in the first build), against the architecture's
3.5 mA and 1.8 mA. At the same operating points every device keeps at least 100 mV of vds beyond
vdsat. The table gives the smallest margin over input common mode 0.85 and 0.95 V and the device
that has it. The mode switch xswb and the slow-mode diode finger xnbx are left out.

=======  ==============  ==============
Corner   Fast mode (mV)  Slow mode (mV)
=======  ==============  ==============
ss_cold  121 (xne2)      162 (xne2)
ss_hot   190 (xne1)      221 (xpc)
ff_cold  219 (xtail)     216 (xnsp)
tt       199 (xtail)     238 (xnsp)
=======  ==============  ==============

Layout
~~~~~~

``signoff run -j 2 signoff/ota.toml`` ended SIGNOFF PASS: no DRC violation, LVS match (43
devices and 12 ports), 1694 fF of extracted wiring, pm_diff_extracted 75.0 to 83.8 deg over the
four corners in both modes, the planted gate swap caught by LVS, and 19530 um\ :sup:`2` of area.

Whole stage
~~~~~~~~~~~

``signoff sim signoff/cestra.toml leakage --corner tt --at fast=1``, extracted: power_mw 5.028
(4.12 in the CI run of d0a0fb9, limit 12 mW), leakage_pct 2.85 % at trim code 3 and
residue_peak_pct 55.4 %. The row leakage_cm_low's run at 0.85 V input common mode gave 2.60 %
and 5.021 mW. Slow mode was not run.

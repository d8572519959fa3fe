Residue amplifier
=================

cestra_ota is a fully differential folded cascode with an nfet_01v8_lvt input pair (150 uA a
side), a class-A second stage (500 uA a side) and Miller compensation of 0.65 pF with a nulling
resistor. The common-mode loop senses the outputs through 40 kohm and 0.2 pF per side at cm,
compares cm with vcm in an error pair with split tails and about 7.5 kohm of degeneration
between them, and sets the whole 250 uA of each folding source through a 1:3 pfet mirror. The
mirror's reference is cascoded by the folding cascodes' own bias, so its drain sits at the
folding node voltage and the ratio does not depend on the mirror's length (l=0.35). The
current that the folding sources must supply and the error pair's tails are all l=1 nmos
mirrors of ibias, so the balance point moves only with the mirrors' vds. In slow
mode a second diode finger on ibias halves every current.

Both pairs can be drawn as common-centroid quads in one well each. The input pair's bodies
tie to its tail, and the error pair's bodies tie to the midpoint em of its degeneration.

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

Every figure in this section comes from the schematic (no layout extracted) of
spice/cestra_ota.spice at commit 0300b80, before the degeneration was lowered to 7.5 kohm. The
common-mode figures that hold for the current netlist are in Common-mode loop, extracted.

Loop gains come from the loop bench, run as ``signoff sim signoff/cestra.toml loop --corner
CORNER --at fast=F --at cm=CM`` with trim code 3. pm_cm with layout load is the same bench on
a copy of the amplifier with 100 fF from pc and 20 fF from cm to vss, which stands for the
layout's capacitance on those nodes. The specification's limits are 55 degrees for
pm_diff_deg and 45 degrees for pm_cm_deg. The architecture's budget asks for 55 degrees of
pm_cm_deg on the schematic, so that 10 degrees remain for layout, and 15 mV of cm_error_mv.

=========  ====  ======  ==========  ============  ===========  ===========  ========
Corner     Mode  CM (V)   pm_cm_deg  pm_cm, load   pm_diff_deg  cm_error_mv  dc_cm_db
=========  ====  ======  ==========  ============  ===========  ===========  ========
tt         fast  0.85          74.7          71.2        120.4         -7.2      31.5
tt         fast  0.90          75.0          71.5        120.2         -4.5      32.4
tt         fast  0.95          75.1          71.7        120.0         -2.1      33.2
tt         slow  0.85          66.2          62.2        115.4         -6.9      36.6
tt         slow  0.90          66.4          62.4        115.1         -5.4      37.2
tt         slow  0.95          66.6          62.6        114.8         -4.0      37.6
ss_cold    fast  0.85          80.2          76.9        112.7          3.8      28.5
ss_cold    fast  0.90          80.6          77.3        112.2          7.3      30.2
ss_cold    fast  0.95          80.8          77.6        111.8         10.4      31.3
ss_cold    slow  0.85          71.8          68.3        107.1         -0.4      34.1
ss_cold    slow  0.90          72.1          68.6        107.0          1.6      35.1
ss_cold    slow  0.95          72.3          68.8        106.9          3.3      35.8
ss_hot     fast  0.85          76.7          73.3        120.7         -6.5      31.9
ss_hot     fast  0.90          77.0          73.6        120.9         -3.9      32.9
ss_hot     fast  0.95          77.1          73.8        121.0         -1.6      33.8
ss_hot     slow  0.85          67.8          63.9        117.8         -7.6      37.3
ss_hot     slow  0.90          68.0          64.1        117.7         -6.2      37.9
ss_hot     slow  0.95          68.2          64.3        117.5         -4.9      38.4
ff_cold    fast  0.85          72.3          68.6        113.1         -8.7      31.1
ff_cold    fast  0.90          72.5          68.8        112.8         -6.0      32.0
ff_cold    fast  0.95          72.7          69.0        112.5         -3.4      32.6
ff_cold    slow  0.85          64.1          60.0        107.9         -7.0      36.0
ff_cold    slow  0.90          64.3          60.2        107.6         -5.4      36.5
ff_cold    slow  0.95          64.4          60.4        107.3         -3.8      36.8
=========  ====  ======  ==========  ============  ===========  ===========  ========

dc_cm_db is the common-mode loop gain at 10 kHz. It is not the error pair's own gain, because
the input pair's tail conductance closes a path of the opposite sign through Rf and the
summing nodes (see the design note Common-mode balance point).

HD3 at 0.8 Vppd output, 10 MHz in fast mode and 5 MHz in slow mode, DAC held (limit -50
dBc), and the power-up case at ss_cold (the driver rising after the supply). benches/hd3.sp
and benches/powerup.sp still instantiate the amplifier with its earlier port list, so both
were run on copies of those decks whose amplifier instance has cm and cmg joined, and are a
check of this netlist rather than the rows' own runs.

=======  ============  ============
Corner   hd3_dbc fast  hd3_dbc slow
=======  ============  ============
tt              -89.0         -85.7
ss_cold         -76.7         -82.2
ss_hot          -85.6         -80.0
ff_cold         -87.4         -90.6
=======  ============  ============

The power-up copy recovered in both modes at ss_cold (powerup_ok = 1, output common mode
0.862 V in fast mode and 0.857 V in slow mode at the end of the run), and also at tt, ss_hot
and ff_cold. The whole-stage power-up bench, which reaches the amplifier through the top cell,
ran unchanged with ``signoff sim signoff/cestra.toml powerup_stage --corner ss_cold`` and
recovered in both modes (powerup_ok = 1).

Common-mode loop, extracted
---------------------------

The table holds the loop bench with the amplifier extracted from its layout, at the locked
corners from ``signoff sim signoff/cestra.toml loop --corner tt,ss_cold,ss_hot,ff_cold --at
fast=0,1 --at cm=0.85,0.9,0.95`` and at the crossed corners from ``signoff sim
tools/crossings.toml loop --corner CORNER --at fast=0,1 --at cm=0.85,0.95``, with the
degeneration at l=2.8 and the error pair's tails at w=86.4. Each figure is the worse of trim
codes 0 and 7. The crossed corners were not run at 0.90 V, where the error lies between its
values at 0.85 and 0.95 V at every other corner.

==================  ====  ======  =========  ===========  ===========
Corner              Mode  CM (V)  pm_cm_deg  pm_diff_deg  cm_error_mv
==================  ====  ======  =========  ===========  ===========
tt                  fast    0.85       74.4         76.3        -11.5
tt                  fast    0.90       74.6         76.5         -9.2
tt                  fast    0.95       74.7         76.7         -7.1
tt                  slow    0.85       63.7         76.3         -9.1
tt                  slow    0.90       63.9         76.5         -7.8
tt                  slow    0.95       64.0         76.7         -6.6
ss_cold             fast    0.85       79.5         86.5         -1.2
ss_cold             fast    0.90       79.8         86.9          1.9
ss_cold             fast    0.95       80.0         87.3          4.5
ss_cold             slow    0.85       69.0         87.1         -3.0
ss_cold             slow    0.90       69.2         87.3         -1.3
ss_cold             slow    0.95       69.4         87.6          0.2
ss_hot              fast    0.85       75.5         71.3        -10.8
ss_hot              fast    0.90       75.7         71.5         -8.6
ss_hot              fast    0.95       75.9         71.6         -6.6
ss_hot              slow    0.85       64.3         70.5         -9.8
ss_hot              slow    0.90       64.5         70.7         -8.6
ss_hot              slow    0.95       64.7         70.9         -7.4
ff_cold             fast    0.85       73.0         81.4        -13.0
ff_cold             fast    0.90       73.2         81.6        -10.5
ff_cold             fast    0.95       73.3         81.8         -8.3
ff_cold             slow    0.85       62.8         82.6         -9.1
ff_cold             slow    0.90       63.0         82.9         -7.7
ff_cold             slow    0.95       63.1         83.1         -6.4
ss_cold_rclow       fast    0.85       74.8         82.6          1.1
ss_cold_rclow       fast    0.95       75.6         83.3          7.2
ss_cold_rclow       slow    0.85       62.7         84.0         -2.2
ss_cold_rclow       slow    0.95       63.5         84.7          1.1
ss_hot_rclow        fast    0.85       69.3         68.3         -8.1
ss_hot_rclow        fast    0.95       69.9         68.7         -3.5
ss_hot_rclow        slow    0.85       56.9         68.4         -8.5
ss_hot_rclow        slow    0.95       57.4         68.8         -6.1
ff_hot_lowv         fast    0.85       68.6         67.0         -9.8
ff_hot_lowv         fast    0.95       68.9         67.3         -5.9
ff_hot_lowv         slow    0.85       57.2         66.9         -9.2
ff_hot_lowv         slow    0.95       57.5         67.2         -7.0
ff_hot_lowv_rchigh  fast    0.85       74.5         69.7        -12.4
ff_hot_lowv_rchigh  fast    0.95       74.8         70.0         -8.6
ff_hot_lowv_rchigh  slow    0.85       64.5         68.8        -10.5
ff_hot_lowv_rchigh  slow    0.95       64.7         69.1         -8.3
ff_cold_rchigh      fast    0.85       77.8         85.1        -14.2
ff_cold_rchigh      fast    0.95       78.0         85.5         -9.6
ff_cold_rchigh      slow    0.85       68.9         85.4         -9.8
ff_cold_rchigh      slow    0.95       69.2         85.8         -7.0
sf_cold             fast    0.85       73.5         84.7         -9.5
sf_cold             fast    0.95       73.6         85.2         -4.8
sf_cold             slow    0.85       63.8         85.3         -8.0
sf_cold             slow    0.95       64.1         85.9         -5.2
fs_cold             fast    0.85       79.8         83.3          7.3
fs_cold             fast    0.95       80.5         84.0         13.5
fs_cold             slow    0.85       68.6         84.2          2.4
fs_cold             slow    0.95       69.2         84.8          5.8
==================  ====  ======  =========  ===========  ===========

The output common mode is within -14.2 to +13.5 mV of vcm (limit 15 mV). The ends are ff, 1.89
V and -40 C with high passives at 0.85 V and fs, 1.71 V and -40 C at 0.95 V, both in fast mode,
so less than 1 mV of margin is left at the low end. The least pm_cm_deg is 56.9 degrees, in slow
mode at ss, 1.71 V and 105 C with low passives, 1.9 degrees above the 55 degrees that the
architecture's 10 degree layout allowance asks for. The design note Output common-mode spread
over the crossed corners gives the cause of the spread and the changes that were tried.

The hd3 bench with the amplifier extracted gave -81.3 dBc at ss, 1.71 V and -40 C in fast mode
with 0.95 V input common mode (``signoff sim signoff/cestra.toml hd3 --corner ss_cold --at
fast=1 --at cm=0.95``, limit -50 dBc). The change moves the supply current by about 1 uA.

Supply current and headroom
---------------------------

The amplifier's own supply current, read through a 0 V source in series with its vdd pin in a
copy of the amplifier at the loop bench's operating point, is 1.90 mA in fast mode and 1.00 mA
in slow mode at typical with 0.90 V input common mode (limits 3.5 mA and 1.8 mA).

At the same operating points, every device has at least 100 mV of vds beyond vdsat. The
table gives the smallest margin over input common mode 0.85, 0.90 and 0.95 V and the device
that has it. The mode switch xswb is left out because it is a closed switch in slow mode, and
the slow-mode diode finger xnbx because it carries no current in fast mode.

=======  ==============  ==============
Corner   Fast mode (mV)  Slow mode (mV)
=======  ==============  ==============
ss_cold  122 (xne2)      153 (xnsp)
ss_hot   185 (xne1)      219 (xpc)
ff_cold  210 (xtail)     187 (xnsp)
tt       197 (xtail)     211 (xnsp)
=======  ==============  ==============

Short path transient for the trim search
=========================================

The trim search takes the tone gain of the flash, flip-flop and DAC path from ``path_transient``
in cestra/leakage_bench.py, 136 clock periods of the path into held summing nodes at 1.8 V and
27 C, which took 2 min 33 s of a leakage run at tt in fast mode. cestra/path.py takes the same
gain from a run of 37 periods and a prediction. The search does not use it yet: samples that lie
within a millivolt of a threshold are decided wrongly at three of the six corners and modes run, and
the short run is slower than the long one. The search is unchanged.

Short transient
---------------

``short_transient(simulator, mode)`` runs the circuit of ``path_transient`` (flash with its
strings, flip-flops and drivers, DAC, bias generator, clock through the kit buffer and the top
cell's wire load) at the corner's process, 1.8 V and 27 C. The deck first solves the operating
point with the pins 0.5 V apart and reads each comparator's static threshold from its taps, then
runs an AC analysis at the tone for each tap's gain and delay from the pins and the pins' delay
behind the driver.

The transient steps the pins through codes 0 to 4 and back, twice, holding each level for two
periods. Every step is a ramp at the -1 dBFS tone's slope through one comparator's static
threshold, so each comparator decides both ways in each pass. The instant at which a ramp crosses
its threshold is searched by halving, 320 ps down to 2.5 ps, separately for rising and falling
probes. A behavioural integrator moves each direction's estimate after every probe, from the
retimed code. From the run:

==========================  =============================================================
Figure                      Taken from
==========================  =============================================================
Unit current of element k   Held DAC current, (i(vsp) - i(vsn))/2, before and after each of
                            the comparator's four probes
Update delay                Where the DAC current makes half of each step, after the clock
                            pin's rising edge
Update centroid             Where an ideal step of the same area would be, over the period
                            after that edge
Sampling instant            Each probe's decision against the instant at which its tap
                            difference crosses zero, extrapolated from the 0.08 T before the
                            clock edge (the comparator's kickback moves the taps from the edge
                            on), less the tap's delay at the tone from the AC analysis
==========================  =============================================================

``tone_gain(parameters, mode, thresholds)`` samples the pin tone at each comparator's instant for
a rising or a falling input, scales it by the tap's gain at the tone, compares it with the given
thresholds (the ideal ones by default), steps each element one period later at its update
centroid, and sums the steps' coefficients at the tone over the coherent 128 periods. The unit
tests in tests/test_path.py hold it to the closed form of an ideal quantizer and check the
parameters against a behavioural path.

The path transient's own fit
----------------------------

The current through the held summing nodes (i(vsp), i(vsn)) rings from one time point to the
next after every DAC step, as the trapezoidal integrator does on a capacitance driven by an
ideal source, until the clock's falling edge restarts the integration. In slow mode the ringing
is about 17 uA peak for the half period after each step. ``path_transient`` interpolates its
table onto a uniform grid of 64 points a period before fitting the tone, which samples the
ringing unevenly. The same tables integrated by the trapezoidal rule over the simulator's own
points give a different tone gain:

==============  ====  ==========================  ==========================
Corner          Mode  Bench's fit (ns, uS)        Own points (ns, uS)
==============  ====  ==========================  ==========================
tt              fast  16.706, 125.64              16.695, 125.69
tt              slow  31.381, 126.73              31.625, 126.26
ss_cold         fast  16.923, 110.94              16.896, 110.85
ss_cold         slow  31.884, 112.59              32.164, 112.41
ff_cold         fast  16.440, 146.84              16.481, 146.78
ff_cold         slow  31.610, 145.40              31.469, 145.45
ss_cold, 0.85   fast  16.876, 110.73              16.871, 110.88
ss_cold, 0.85   slow  31.893, 112.84              32.170, 112.44
==============  ====  ==========================  ==========================

These are the path transients of the CI run on 6a22dcb, refitted here. The search picks the same
code from either at every corner above, and its ideal codes move by up to 0.09. The excess delay
of 1.39 ns in slow mode to which the delay line was fitted is 1.63 ns on the simulator's points.
The bench's fit is unchanged.

Agreement
---------

The short transient was run by hand (``python3 -m tools.path_check --folder DIR --fast N``) on
the header and netlist of the same leakage runs, and compared with their path transients. The
netlists are schematics except the extracted amplifier, which is not in the path. The errors are
those of the prediction, with the static thresholds and the update centroids, against the
path transient integrated over its own points.

=========  ====  ===========  ==========  ===================  =======
Corner     Mode  Delay error  Gain error  Decisions differing  Codes
=========  ====  ===========  ==========  ===================  =======
tt         fast  -36.1 ps     -0.70 %     1 (edge 96)          3 and 3
tt         slow  -5.5 ps      +0.01 %     0                    3 and 3
ss_cold    fast  -11.1 ps     -0.05 %     0                    1 and 1
ss_cold    slow  -68.4 ps     -0.42 %     2 (edges 49, 74)     1 and 1
ff_cold    fast  -38.5 ps     -0.69 %     1 (edge 96)          6 and 6
ff_cold    slow  -3.1 ps      -0.04 %     0                    6 and 6
=========  ====  ===========  ==========  ===================  =======

Codes are those that the search picks with the path transient's gain and with the predicted one,
from the same runs' residue searches. With the differing samples set as the transistors decided
them, the prediction reads -0.4 ps and -0.002 % at tt and -2.8 ps and -0.006 % at ff_cold in fast
mode, and -10.1 ps and +0.06 % at ss_cold in slow mode. The short transient took 329 s at tt,
315 s at ss_cold and 527 s at ff_cold in fast mode, and 1247 s at tt, 1162 s at ss_cold and
1328 s at ff_cold in slow mode, two runs at a time beside other simulations. The search picks the
same code with the prediction as with the path transient at all six.

Attempts
--------

The three attempts below were made at tt in fast mode and are compared with the bench's fit.

1. Half-step update instants and ideal thresholds. The delay was 112 ps short and the magnitude
   1.35 % low. Two of the 128 samples (edges 32 and 96, pins at +378 and -378 mV) lie within a
   few millivolts of the outer thresholds, and both were predicted on the wrong side.
2. The static thresholds from the operating point (-375.5, -125.2, 123.7 and 371.1 mV) put edge
   32 right, with 0.02 mV to spare, but edge 96 stayed wrong by 0.57 mV. The delay was 77 ps
   short and the magnitude 0.66 % low.
3. The update centroids instead of the half-step instants. The DAC current makes half of its
   step about 1.09 ns (on) and 1.03 ns (off) after the clock pin's edge, but settles with a tail,
   and the centroids are 1.11 and 1.07 ns. The delay was then 47 ps short (36 ps against the
   simulator's points).

Causes
------

A sample within a millivolt of a threshold decides the magnitude to about 0.7 % and the delay to
about 35 ps, and the fast-mode pattern holds two at tt and at ff_cold. Edge 96 (comparator 0,
rising input) is predicted 0.57 mV above its threshold at tt and 0.59 mV at ff_cold, and both
times the transistors decide below. That is about 20 ps of comparator 0's sampling instant, or
0.15 % of its tap's gain at the tone (0.987 by AC with the clock held low). At ss_cold in slow
mode edge 49 (comparator 0, falling) is predicted 0.33 mV above and edge 74 (comparator 1,
falling) 0.66 mV below, and both come out the other way.

The sampling instant is shared by the four comparators in the short transient, and they do not
quite agree. The probes leave a window of +14 ps for rising and -8 ps for falling inputs at tt in
fast mode, +28 and -40 ps at ss_cold, and -111 and +19 ps at tt in slow mode, where a negative
window means that two comparators contradict each other. The instants for rising inputs are
about 75 ps earlier than for falling ones, an offset of about 2 mV between the static and the
dynamic thresholds. Instants for each comparator need more probes than the 16 of this run.
Note that the leakage bench's own transient flips such a sample with a tighter
truncation-error tolerance (doc/notes/leakage-near-threshold.rst), so a sample this close is not
settled in the transistor run either.

Run time
--------

The short transient took 5.5 min against 2.5 min for ``path_transient`` at tt in fast mode. It
needs 7741 time points, about half of the long run's, but 23 Newton iterations for each against
about four. The cause is the behavioural integrator that reads the flip-flops' outputs: without
it an eight-period run took 12 s and 3.8 iterations a point, with it 75 s and 22. Reading the
outputs through a unity buffer, or through a 100 ps or a 1 ns filter, was as slow. A 10 ns filter
was fast but too slow to read a decision within the period. No time is saved yet.

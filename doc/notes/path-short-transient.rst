Short path transient for the trim search
=========================================

The trim search takes the tone gain of the flash, flip-flop and DAC path from ``path_transient``
in cestra/leakage_bench.py, 136 clock periods of the path into held summing nodes at 1.8 V and
27 C, which took 2 min 33 s of a leakage run at tt in fast mode. cestra/path.py was written to
take the same gain from a run of 37 periods and a prediction. It is not used by the search yet,
because the prediction does not agree with ``path_transient`` within the model's 15 ps and
0.25 %, and because the short run turned out slower than the long one. The search is unchanged.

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

Agreement
---------

The short transient was run by hand (``python3 -m tools.path_check --folder DIR --fast N``) on
the header and netlist of the leakage runs of the CI run on 6a22dcb, and compared with the
path transient of the same folders. The netlists are schematics except the extracted amplifier,
which is not in the path. Delay and magnitude errors are of the prediction against
``path_transient`` with the static thresholds and the update centroids.

=========  ====  ===============  ================  ==============  ===============  ===========
Corner     Mode  Measured (ns)    Measured (uS)     Delay error     Gain error       Codes
=========  ====  ===============  ================  ==============  ===============  ===========
tt         fast  16.706           125.64            -46.9 ps        -0.67 %          3 and 3
tt         slow  31.381           126.73            +238.4 ps       -0.36 %          3 and 3
ss_cold    fast  16.923           110.94            -37.6 ps        -0.13 %          1 and 1
ff_cold    fast  16.440           146.84            +2.2 ps         -0.73 %          6 and 6
=========  ====  ===============  ================  ==============  ===============  ===========

Codes are those that the search picks with the measured and with the predicted gain, from the
same runs' residue searches. The short transient took 329 s at tt, 315 s at ss_cold and 527 s
at ff_cold in fast mode, and 1247 s at tt in slow mode, two runs at a time beside other
simulations.

Attempts
--------

1. Half-step update instants and ideal thresholds. At tt in fast mode the delay was 112 ps
   short and the magnitude 1.35 % low. Two of the 128 samples (edges 32 and 96, pins at +378 and
   -378 mV) lie within a few millivolts of the outer thresholds, and both were predicted on the
   wrong side.
2. The static thresholds from the operating point (-375.5, -125.2, 123.7 and 371.1 mV at tt)
   put edge 32 right, with 0.02 mV to spare, but edge 96 stayed wrong by 0.57 mV. The delay was
   77 ps short, the magnitude 0.66 % low.
3. The update centroids instead of the half-step instants. The DAC current makes half of its
   step about 1.09 ns (on) and 1.03 ns (off) after the clock pin's edge at tt, but settles with
   a tail, and the centroids are 1.11 and 1.07 ns. The delay was then 47 ps short. With edge 96
   also set as measured, the prediction reads 11 ps short and 0.03 % high, within the model's
   figures.

Causes
------

A sample within a millivolt of a threshold decides the magnitude to about 0.7 % and the delay to
about 35 ps, and the pattern in fast mode holds two at tt and at ff_cold. Edge 96 (comparator 0,
rising input) is predicted 0.57 mV above its threshold at tt and 0.59 mV at ff_cold, and both
times the transistors decide below. Set as measured, the prediction reads 11 ps short and 0.03 %
high at tt, and 38 ps long and 0.04 % low at ff_cold, where the flipped sample had hidden the
delay error. Deciding them as the transistors do needs
the taps' gain at the tone (0.982 to 0.990 by AC, with the clock held) and the static threshold
to a tenth of a millivolt, and the leakage bench's own transient flips such a sample with a
tighter truncation-error tolerance (doc/notes/leakage-near-threshold.rst).

In slow mode at tt every decision of the 128 matches the path transient's, and the prediction
is still 238 ps late. The path transient's excess delay beyond 1.5 periods is 1.38 ns in slow
mode against 1.71 ns in fast mode, while the short transient's update centroids and sampling
instants are within 50 ps of each other in the two modes, so the prediction gives about 1.6 ns in
both. Since the sampling instant only chooses the decisions, the difference lies in the DAC
current between the steps, which the model holds flat. Its cause was not traced.

The sampling instant is not consistent between comparators. The probes leave a window of
+14 ps for rising and -8 ps for falling inputs at tt, +28 and -40 ps at ss_cold in fast mode,
and -111 and +19 ps at tt in slow mode, where a negative window means that two comparators
contradict each other. The instants for rising
inputs are about 75 ps earlier than for falling ones at both corners, which is an offset of
about 2 mV between the static and the dynamic thresholds. Per-comparator instants need more
probes than the 16 of this run, and the extrapolation of the taps over the 0.45 to 0.7 ns from
the clock pin's edge to the instant adds its own error. The delay error at ss_cold, where no
decision differs, is of this kind.

Run time
--------

The short transient took 5.5 min against 2.5 min for ``path_transient``. It needs 7741 time
points, about half of the long run's, but 23 Newton iterations for each against about four. The
cause is the behavioural integrator that reads the flip-flops' outputs: without it an
eight-period run took 12 s and 3.8 iterations a point, with it 75 s and 22. Reading the outputs
through a unity buffer, or through a 100 ps or a 1 ns filter, was as slow. A 10 ns filter was
fast but too slow to read a decision within the period. No time is saved yet.

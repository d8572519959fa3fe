Error model
===========

The error model (cestra/model.py) follows the stage's signal path with numpy and scipy and holds
no simulator. Its parameters come from block simulations at the corner and mode of the run, made
by the model bench (cestra/model_bench.py, the command bench ``model``), which writes them to
``model_parameters.json`` in the run's folder and then runs the model on that file. The model's
figures on this page are fed by schematic runs of the blocks with the amplifier extracted from
its layout.

The bench runs in one of two ways, chosen by the row parameter decisions:

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - decisions
     - Runs
     - Rows
   * - unset or ``model``
     - Block runs at the corner and at 1.8 V and 27 °C, then calibration, the background estimator and SNDR on the model's own flash
     - sndr_fast, sndr_slow
   * - ``stage``
     - Block runs at the corner and the whole stage's transient as the leakage bench runs it, then the model's leakage on that transient's flash decisions. No SNDR
     - model_leakage_fast, model_leakage_slow (the agreement goals), model_decision_differences

Equations
---------

Time counts from the rising edges of the clock at the stage's pin, one period T apart.

* **Flash.** Comparator k samples the pins at edge n plus its own sampling instant and sets its bit
  when the differential pin voltage exceeds its threshold. The instant carries the common delay
  and that comparator's dynamic error. For SNDR each threshold also gets a random offset, drawn
  once with a fixed seed, the same in every record of the part.
* **DAC.** The bits are retimed on edge n+1 and the DAC holds each for one period (NRZ). Element k
  steers its unit current from one summing node to the other, so the current into sp is minus the
  sum over k of the unit current times (bit - 1/2). An element whose bit rises switches
  dac_delay_rise after the edge and one whose bit falls dac_delay_fall after it. A step of size s
  at time t adds s exp(-jωt)/(jω) to the current's Fourier integral over the record, which is
  exact for unequal edges.
* **Dither.** A cell of 1/8 of the mean unit current is driven by the sequence of
  cestra/dither.py, which the netlist's shift register shares, one bit a DAC period, with the
  elements' rising and falling delays. The back end knows the bit and weighs it as a fifth
  element.
* **Delay line and amplifier.** The residue is the delay line's response times the pins plus the
  transimpedance times the DAC current. Both responses are complex and come from AC runs of the
  residue path at the chosen trim code, so they hold the amplifier's closed-loop bandwidth, the
  Rf Cf pole and the loading. The DAC current is taken as a Fourier series over the record, up to
  64 times the clock, and each edge's jitter (5 ps rms, Gaussian, fixed seed) enters as a power
  series in the jitter, so no time grid is needed.
* **Thermal noise.** .noise of the residue path runs with the DAC held at codes 0, 2 and 4. The
  density at code 2 is the part that every code has. The reference mirror's noise is common to
  every unit, so the density that the end codes add, S_end - S_2 in power, scales with the net
  code m = sum of (bit - 1/2). Each stage-2 sample gets the first part plus m/2 times the second,
  both folded into the stage-2 rate as Gaussian noise with fixed seeds. ngspice has no periodic
  noise analysis, so this is an estimate from .noise. The comparators' noise is not modelled.
* **Stage 2.** An ideal 8-bit quantizer over 1 Vppd samples the residue on each clock edge.
* **Recombination.** Two FIR filters of 33 taps are summed: one on the weighted thermometer code
  (element k and the dither cell each with their own weight) and one on the stage-2 code. The
  output estimates the pins at the flash's mean sampling instant.

SNDR is taken on 1024 clock periods of the -1 dBFS tone at 25/128 of the clock (19.53 MHz fast,
9.77 MHz slow), coherent, over the band up to a fifth of the clock (20 MHz fast, 10 MHz slow).
``sndr_noise_only_db`` is the same tone over the in-band power of the recombined output's
difference with and without the thermal noise, stage 2 unquantized, so it holds the noise alone
with its code-dependent part.

Leakage
-------

The leakage is the tone's amplitude in the differential residue over the 128 periods of the
leakage bench's pattern, in percent of 0.5 V, as the leakage bench measures it. It uses the DAC
with both edges at the median delay, times a tone correction: the ratio of the path transient's
fitted tone gain to the model's over that transient's own pattern. The correction serves the
leakage alone, and SNDR takes the delays from the edges.

One decision that falls the other way at a threshold moves the figure at tt by about 1.7 % of
full scale, so with decisions = "stage" the bench runs the whole stage's transient exactly as the
leakage bench does (its trim code, its source level from the input network's AC run and
cestra.leakage_bench.stage_transient) and reads the flash's decisions from the retimed outputs
d0 to d3. Decision n is sampled on edge n and retimed on edge n+1, so it is read half a period
after edge n+1, and a level within 0.4 VDD of mid-supply there fails the run. A column named
dither is read as well once the top cell brings that bit out. The pins' amplitude and phase are
fitted on the same transient. ``leakage_pct`` is then the model's leakage on those decisions,
``decision_differences`` counts the model's own flash's 512 decisions (128 periods, four
comparators) that differ from them, and ``stage_leakage_pct`` is the transistor figure of the
same transient.

Calibration
-----------

The recombination's element weights and its two filters are set once for each process corner and
mode on the model of the stage at 1.8 V and 27 °C with the same process, from what the chip gives
out: the element bits, the dither bit and the stage-2 codes, while 13 known in-band tones of
0.15 V rms in all drive the input. Jitter, noise, the dither and stage 2's quantization are in the
record, which is 16384 periods long. The fit is least squares on the in-band error, with the bins
beyond the band weighted by 1e-3, since filters left free there grow taps near 1e6 that turn
stage 2's quantization into in-band error. Each element first gets a filter of its own, the
weights are the first singular vector of those filters' in-band responses, and the two shared
filters are fitted again with the weights held.

Background estimator
--------------------

In operation the back end correlates each stage-2 code with the dither bits of the 16 periods
before it, as ±1/2, and so estimates the response of the DAC path into stage 2, h. It then
re-solves the stage-2 filter g so that g h equals the calibrated filter's product with the
response that the estimator gave at calibration, in band, with the bins beyond it weighted by
1e-3. The code filter and the weights stay as calibrated. The amplifier's response to a DAC pulse
falls below 1e-3 of its peak within 16 periods, and each tap adds its own error.

The stated record is 2^26 samples (0.67 s in fast mode, 1.34 s in slow mode). The model simulates
a record of 2^16 samples with a -1 dBFS band-edge tone, noise, jitter, offsets and stage 2's
quantization, correlates it as the back end does, and scales that estimate's error against the
exact response by the square root of the record lengths, since the error comes from the rest of
the stage-2 code, which the dither does not correlate with. The calibration point and the corner
each get their own record, tone phase and part of the dither sequence. The closed form
2.3/(a√N) for 33 taps, scaled by √(16/33), gives 5.00 % at 2^16 samples, and the simulated
records read 8 to 12 % at the corners recorded below, so the model applies the simulated error,
which is larger.

The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``sndr_db``
     - SNDR at the corner with the estimator converged over the stated record
   * - ``sndr_frozen_db``
     - SNDR at the corner with the set of 1.8 V and 27 °C held
   * - ``sndr_calibrated_here_db``
     - SNDR with the foreground calibration run at the corner itself, for reference
   * - ``sndr_noise_only_db``
     - SNDR with the thermal noise as the only error
   * - ``estimator_residual_pct``
     - In-band rms error of the tracked product g h at the corner against the calibrated one, both on exact responses, in percent of the latter
   * - ``estimator_error_pct``, ``estimator_closed_form_pct``
     - In-band rms error of the corner's estimate over the stated record, simulated and from the closed form
   * - ``noise_code0_nv`` to ``noise_code4_nv``
     - Output noise density at 1 MHz with the DAC held at codes 0, 2 and 4
   * - ``cpu_seconds``
     - CPU time of the bench and its ngspice runs

Parameters
----------

At 1.8 V and 27 °C the trim search's own path transient (path.txt) is the corner's. At any other
corner the bench runs the same deck at the corner's supply and temperature, with the source set
so that the pins have the stage's amplitude and phase (model_path.txt). Every tone fit of a path
or stage transient is a least-squares fit over the simulator's own time points, each weighted by
its trapezoid share of the window.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Parameter
     - Run
     - Status
   * - Trim code
     - The leakage bench's trim search, imported
     - simulated
   * - Delay line response per volt at the pins
     - AC of the residue path at the code, 10 kHz to 80 times the clock, and at the tone
     - simulated
   * - Transimpedance from the summing nodes
     - The same AC deck with current injected at sp and sn
     - simulated
   * - Unit currents
     - A path transient: the DAC current's five levels read just before each edge
     - simulated
   * - DAC delays, rising and falling
     - The same transient: the median time from the edge to the midpoint of each step up the code, and of each step down
     - simulated
   * - Tone correction (leakage only)
     - The same transient's tone gain over the model's, both over its own pattern
     - simulated
   * - Comparator sampling instants
     - The same transient: for each comparator, the middle of the range of instants that gives its bits from the fitted pin sine and its static threshold
     - simulated
   * - Static thresholds
     - Operating point of the flash with its strings and bias generator, pins at the common mode, taps read
     - simulated
   * - Pin phase in the stage
     - AC of the whole stage's input network at the corner and code
     - simulated
   * - Flash decisions (decisions = "stage")
     - The whole stage's transient, d0 to d3
     - simulated
   * - Output noise density
     - .noise of the residue path at the corner with the DAC held at codes 0, 2 and 4, without KLU
     - estimate
   * - Dither cell
     - 1/8 of the mean unit current with the elements' delays, until the cell is in the netlist
     - given
   * - Comparator offset sigma
     - Not simulated here. The specification's 8 mV stands in (the offset bench reads 4.51 mV at tt)
     - estimate
   * - Comparator noise, dynamic threshold error of each sample
     - Not modelled beyond what the instants carry
     - omitted
   * - DAC clock jitter
     - 5 ps rms Gaussian, fixed seed
     - given

Figures at typical
------------------

The figures below are the model bench's own printout in the CI run of c3ee4b0, with the blocks as
schematics and the amplifier extracted from its layout: the runs of the sndr rows (the model's own
flash) and the runs with stage = 1 that stand in for the agreement rows. The transistor leakage is
the stage transient of the stage = 1 run itself, which is the leakage bench's deck (the leakage
bench of the same CI run read 0.5587 % and 6.4775 %).

===============================================  =================  =================
Figure                                           Fast mode          Slow mode
===============================================  =================  =================
sndr_db, estimator converged (limit 54 dB)       55.18              56.48
sndr_frozen_db, set of 1.8 V and 27 °C held      55.74              56.69
sndr_without_jitter_db                           55.71              55.92
sndr_without_noise_db                            56.52              58.22
sndr_noise_only_db (budget 62 dB)                61.16              62.10
estimator_residual_pct                           0.452              0.287
estimator_error_pct (closed form 0.156)          0.307              0.258
Estimate's error at 2^16 (closed form 5.00)      9.82 %             8.27 %
Output noise at 1 MHz, codes 0, 2 and 4          109, 58, 109 nV    111, 62, 111 nV
DAC delay rising, falling                        1.088, 1.079 ns    1.124, 1.115 ns
Path delay, sample to DAC pulse middle           16.65 ns           31.56 ns
leakage_pct on the stage's decisions             0.4691 %           6.410 %
Stage transient's leakage                        0.5593 %           6.476 %
Model over transistors (goal 0.8414 to 1.1885)   0.839              0.990
decision_differences (limit 4 of 512)            2                  0
leakage_pct on the model's own flash             2.851 %            5.901 %
Tone correction                                  0.99977            1.0001
Trim code                                        3                  3
CPU time, own-flash run                          111 s              125 s
CPU time, stage = 1 run                          523 s              595 s
===============================================  =================  =================

At tt the held set is already within 0.6 dB of the converged one, since the calibration point is
the corner. Matching the DAC's rising and falling steps (9 ps apart in fast mode against 118 ps
before) and cutting the DAC reference's noise at the end codes (109 nV/√Hz at 1 MHz against 333)
lifted sndr_db in fast mode from 52.55 to 55.18 dB. The leakage at tt in fast mode fell from
2.31 % to 0.56 % with the matched edges (a figure that holds for the kit cells' plain netlists
only and lies within the step of one decision near a threshold), so the agreement window of 1.5 dB
is now about 0.45 mV of residue wide. The model reads 0.469 %, 0.02 dB outside it, with two
decisions of its own flash different from the stage's. Slow mode agrees within 0.09 dB.

Run time
--------

The bench reuses the trim search's path transient at 1.8 V and 27 °C, since the search's deck now
loads d0 to d3 as the stage does, and the stage = 1 runs leave out the noise runs and the
calibration point. They still run the whole stage's transient, which holds the dither register,
and take about nine to ten minutes.

Corners
-------

``make model-calibration`` runs ``signoff sim signoff/cestra.toml model --corner C --at fast=F
--at stage=0`` at every corner and mode where its parameter file is not in build/model/,
then records SNDR with the set of 1.8 V and 27 °C frozen, with the estimator converged over the
stated record, with the foreground calibration run at the corner itself, and with the thermal
noise alone, and the SNDR against the estimator's record. A run that gives no parameter file is
listed as a failure, and the target fails when a run fails or a converged figure is below 54 dB.
The record below was made by the same tool on the eight parameter files of the CI run of c3ee4b0,
copied to build/model/ under the target's names, so it holds that run's figures.

.. include:: model_calibration.rst

The estimator recovers what the held set loses: at every corner the converged figure is within
1.1 dB of a calibration at the corner itself, against 8 to 15 dB lost with the set held away from
tt. sndr_db is met at every corner and mode, by 0.68 dB at the least (ss_hot, fast mode). The
noise alone limits SNDR to 59.6 to 63.4 dB, short of the budget's 62 dB at tt and ss_hot in fast
mode and at ss_hot in slow mode (signoff/pending, thermal_noise_line). The DAC reference's noise
at the end codes is now 109 to 111 nV/√Hz at 1 MHz at tt against 58 to 62 at the middle code,
and the amplifier makes most of what remains.

Fits over the simulator's points
--------------------------------

The path transients were first fitted on a uniform grid of T/64 interpolated from ngspice's
points, which crowd after each DAC step. On the same files at tt the fits over the simulator's
own points, with trapezoid weights, move the figures as follows (search's path transient and
stage transient of the decisions = "stage" runs, output loads not yet in the path deck):

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Fast mode
     - Slow mode
   * - Trim search's path delay, grid to points
     - 16.706 to 16.695 ns
     - 31.381 to 31.625 ns
   * - Trim search's path gain, points over grid
     - 1.00036
     - 0.99627
   * - Model's tone correction, grid to points
     - 0.99953 at -0.46° to 0.99990 at -0.39°
     - 1.00366 at 0.80° to 0.99993 at -0.06°
   * - Model's leakage on the stage's decisions, grid to points
     - 1.728 to 1.701 %
     - 3.890 to 5.580 %
   * - Stage transient's leakage (the measurement's residue fit), grid to points
     - 2.3130 to 2.3129 %
     - 6.1718 to 6.1722 %

The trim code stays 3 in both modes. The residue is smooth, so its fit reads the same either way,
and the leakage bench keeps its grid.

Planted fault
-------------

The planted circuit fault tests/faults/dac_unit_half_width.patch enters the third DAC unit
source at half its width. signoff's fault run aims it at the row dac_common_current_n, whose
bench takes a few seconds. It was applied by hand to a scratch copy at tt, with the model bench
as it stood before the stage decisions, the noise at the end codes and the estimator. Those
model runs were not repeated.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Run
     - Clean
     - With the fault
   * - ``signoff sim signoff/cestra.toml dac_headroom --corner tt``, common_sn_ua at 0.85 and 0.95 V
     - 0.146 to 0.158 µA
     - -15.46 µA (fails, limit ±2 µA)
   * - ``signoff sim signoff/cestra.toml model --corner tt --at fast=1``, third unit current
     - 30.97 µA
     - 15.54 µA
   * - The same run, leakage_pct
     - 1.785 %
     - 17.22 %
   * - The same run, sndr_db
     - 55.49 dB
     - 55.29 dB

The recombination's element weights absorb most of the fault, so SNDR moves little, while the
leakage moves tenfold.

Sweeps
------

``make model-sweeps`` records, on the parameter files of the tt runs above and with the estimator
converged, SNDR against input level and tone frequency, leakage against tone frequency (each odd
tone of the 128-period pattern up to the band edge, at -1 dBFS) and a spectrum of 16384 clock
periods. The limit of 54 dB applies at -1 dBFS. Below the band edge the leakage rises, because
the delay line is matched to the DAC path, sinc included, at the band-edge tone, and the
quantizer's gain of 1.07 at -1 dBFS is left uncorrected where the sinc is near 1. The
specification holds leakage at the band-edge tone only.

.. include:: model_sweeps.rst

.. image:: model_sndr_level.png

.. image:: model_sndr_frequency.png

.. image:: model_spectrum.png

.. image:: model_leakage_tone.png

Tests
-----

tests/test_model.py checks the model against closed forms with ideal blocks: an exact delay line
leaves the leakage of the quantizer's describing-function gain (1.0715 at -1 dBFS) times the
sinc (0.9384 at the band-edge tone), stage 2 alone gives 57.68 dB with the amplifier's pole,
jitter alone gives the SNR of impulses spread over the following samples by that pole, and white
output noise gives its own SNR. The code-dependent noise is zero at the middle code and scales
with the net code. The recombination's weights follow unequal unit currents and give the dither
cell an eighth, and a calibration held from another pole costs SNDR. The estimator's exact
response equals a dither pulse through a one-pole amplifier, and on a stage whose pole moved by
15 % the estimator recovers the moved pulse response within 1 % in band, its short record's error
is within a factor of 2.5 of the closed form, and the converged set gains more than 3 dB over the
frozen one and comes within 1 dB of a calibration at the corner. A synthetic path transient
gives back its unit currents, its rising and falling DAC delays and its decisions. Stage
decisions equal to the model's own flash give its leakage and no difference, and three flipped
decisions count as three. A parameter file that is missing, cut short, short of a comparator, a
response or the stage's decisions, a decisions value that is not known, a path transient without
its current, a header that cannot be read and a bench run without a corner all fail.
tests/test_measure.py and tests/test_trim.py check the trapezoid fits on uneven time points
against known tones under a harmonic and ringing, where an unweighted fit misses. No test runs
ngspice.

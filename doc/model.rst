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

The runs below are ``signoff sim signoff/cestra.toml model --corner tt --at fast=F --at
decisions=model`` (made by ``make model-calibration``) and ``--at decisions=stage``, with the
blocks as schematics and the amplifier extracted from its layout, at the commit that added this
table's figures. The transistor leakage is the stage transient of the decisions = "stage" run
itself, which is the leakage bench's run (the CI run of d0a0fb9 read 2.313 % and 6.172 % on the
same netlists).

===============================================  =================  =================
Figure                                           Fast mode          Slow mode
===============================================  =================  =================
sndr_db, estimator converged (limit 54 dB)       52.55              54.80
sndr_frozen_db, set of 1.8 V and 27 °C held      52.91              54.87
sndr_without_jitter_db                           52.95              54.62
sndr_without_noise_db                            54.64              57.58
sndr_noise_only_db (budget 62 dB)                57.19              57.97
estimator_residual_pct                           0.517              0.221
estimator_error_pct (closed form 0.156)          0.384              0.252
Estimate's error at 2^16 (closed form 5.00)      12.29 %            8.05 %
Output noise at 1 MHz, codes 0, 2 and 4          333, 87, 333 nV    337, 97, 337 nV
DAC delay rising, falling                        1.291, 1.173 ns    1.290, 1.209 ns
Path delay, sample to DAC pulse middle           16.81 ns           31.80 ns
leakage_pct on the stage's decisions             2.3215 %           6.1764 %
Stage transient's leakage                        2.3129 %           6.1722 %
Model over transistors (goal 0.8414 to 1.1885)   1.004              1.001
decision_differences (limit 4 of 512)            2                  1
leakage_pct on the model's own flash             4.289 %            5.243 %
Tone correction                                  0.99991            0.99992
Trim code                                        3                  3
CPU time, decisions = model run                  183 s              219 s
CPU time, decisions = stage run                  331 s              361 s
===============================================  =================  =================

Both agreement goals and the decision count are met at tt. sndr_slow is met at tt and sndr_fast
is missed by 1.45 dB. On the same parameter files, four seeds of the estimator's records and
three of the SNDR record's jitter and noise move sndr_db over 52.55 to 53.26 dB in fast mode and
54.18 to 55.03 dB in slow mode, so the fast-mode miss holds and the slow-mode margin is small. Three terms that the earlier model left out set the loss. The DAC
reference's noise at the end codes (333 nV/√Hz at 1 MHz against 87 at the middle code) holds the
noise-only SNDR to 57.2 dB in fast mode, against the budget's 62 dB. The rising and falling DAC
steps differ by 118 ps in fast mode (81 ps in slow mode), against the 30 ps that the flash's
drivers are to hold, and that difference is a code-dependent delay that no linear recombination
removes (with one delay for both steps the model's SNDR without noise was 1.3 dB higher on the
earlier tt parameter file). The estimator's record leaves 0.52 % of in-band error in fast mode,
which costs 0.36 dB. The model's own flash reads 4.29 % where the stage reads 2.31 %, since its
instants, fitted on the path transient, do not reproduce two of that transient's decisions, and
one decision near a threshold moves the figure by about 1.7 % of full scale. That is why the
agreement rows use the stage's decisions.

Run time
--------

In CI the model runs took 6.5 to 8.7 minutes each, most of it in two 136-period path transients.
At 1.8 V and 27 °C the bench now runs one path transient of its own beside the trim search's,
since the search's deck lacks the stage's output loads, and the decisions = "stage" run leaves out
the noise runs and the calibration point. The CPU times are in the table above and, for the
other corners, in the record below. If the trim search's path deck carries the stage's output
loads, the bench reuses the search's transient at 1.8 V and 27 °C, which saves 57 CPU-seconds in
fast mode and 75 in slow mode at tt.

Corners
-------

``make model-calibration`` runs ``signoff sim signoff/cestra.toml model --corner C --at fast=F
--at stage=0`` at every corner and mode where its parameter file is not in build/model/,
then records SNDR with the set of 1.8 V and 27 °C frozen, with the estimator converged over the
stated record, with the foreground calibration run at the corner itself, and with the thermal
noise alone, and the SNDR against the estimator's record. A run that gives no parameter file is
listed as a failure, and the target fails when a run fails or a converged figure is below 54 dB.
The record below is from the commit that added it.

.. include:: model_calibration.rst

The estimator recovers what the held set loses: at every corner the converged figure is within
0.45 dB of a calibration at the corner itself, against 15 to 19 dB lost with the set held. sndr_db
is met at tt, ss_cold and ff_cold in slow mode and at ff_cold in fast mode, and missed elsewhere,
by up to 2.94 dB at ss_hot in fast mode. What remains is in the blocks, not in the calibration.
The noise alone limits SNDR to 54.4 to 60.2 dB (the budget asks 62 dB at every corner), because
the DAC reference's noise at the end codes is 321 to 364 nV/√Hz at 1 MHz against 78 to 115 at the
middle code, and the rising and falling DAC steps differ by 82 to 176 ps (tt fast 118 ps, ss_cold
slow 148 ps, ss_cold fast 176 ps), against the 30 ps that the flash's drivers are to hold.

The decisions = "model" runs took 183 to 322 CPU-seconds (tt fast 183, tt slow 219, ss_cold 286
and 322, ss_hot 218 and 278, ff_cold 306 and 308, fast and slow), and the two decisions =
"stage" runs at tt 331 and 361, 47 CPU-minutes for the ten.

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

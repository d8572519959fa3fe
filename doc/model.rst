Error model
===========

The error model (cestra/model.py) follows the stage's signal path with numpy and scipy and holds
no simulator. Its parameters come from block simulations at the corner and mode of the run, made
by the model bench (cestra/model_bench.py, the command bench ``model``), which writes them to
``model_parameters.json`` in the run's folder and then runs the model on that file. The bench
prints ``sndr_db`` for the rows sndr_fast and sndr_slow and ``leakage_pct`` for the agreement
goals model_agreement_fast and model_agreement_slow. The model's figures on this page are fed by
schematic runs of the blocks with the amplifier extracted from its layout.

Equations
---------

Time counts from the rising edges of the clock at the stage's pin, one period T apart.

* **Flash.** Comparator k samples the pins at edge n plus its own sampling instant and sets its bit
  when the differential pin voltage exceeds its threshold. The instant carries the common delay
  and that comparator's dynamic error. For SNDR each threshold also gets a random offset, drawn
  once with a fixed seed.
* **DAC.** The bits are retimed on edge n+1 and the DAC switches its delay after that edge and
  holds for one period (NRZ). Element k steers its unit current from one summing node to the
  other, so the current into sp is minus the sum over k of the unit current times (bit - 1/2).
  For a tone, the hold gives the sinc of f T and a delay of half a period.
* **Delay line and amplifier.** The residue is the delay line's response times the pins plus the
  transimpedance times the DAC current. Both responses are complex and come from AC runs of the
  residue path at the chosen trim code, so they hold the amplifier's closed-loop bandwidth, the
  Rf Cf pole and the loading. The DAC current is taken as a Fourier series over the record, exact
  for its steps, and each edge's jitter enters as a power series in the jitter, so 5 ps rms
  Gaussian jitter with a fixed seed needs no time grid. Harmonics up to 64 times the clock are
  kept.
* **Thermal noise.** The output noise density of the residue path from a .noise run is folded
  into the stage-2 sampling rate and added to the samples as Gaussian noise with a fixed seed.
  ngspice has no periodic noise analysis, so this is an estimate from .noise with the DAC held at
  its middle code. The comparators' noise is not modelled.
* **Stage 2.** An ideal 8-bit quantizer over 1 Vppd samples the residue on each clock edge.
* **Recombination.** Two FIR filters of 33 taps are summed: one on the thermometer code, in
  which element k is weighted by its own weight, and one on the stage-2 code. The output
  estimates the pins at the flash's mean sampling instant.

SNDR is taken on 1024 clock periods of the -1 dBFS tone at 25/128 of the clock (19.53 MHz fast,
9.77 MHz slow), coherent, over the band up to a fifth of the clock (20 MHz fast, 10 MHz slow).
The leakage is the tone's amplitude in the differential residue over the 128 periods of the
leakage bench's pattern, in percent of 0.5 V, with the pins at -1 dBFS and at the phase that the
stage's input network gives them at the corner, as the leakage bench measures it. It is taken
without random offsets, since the transistor run has none. Because one pair of samples that
falls the other way at a threshold moves the figure by about 1.7 % of full scale, the flash's
timing is fitted on a transient whose pins have the stage's own phase.

Calibration
-----------

The recombination's filters and weights are fitted once for each process corner and mode, on the
model of the stage at 1.8 V and 27 °C with the same process, and are then held over supply and
temperature. At ss_cold, for example, the bench simulates the blocks both at 1.8 V and 27 °C and
at 1.71 V and -40 °C, fits the filters on the first and judges the second. Refitting at each
corner would hide the Rf Cf pole's drift with temperature (review case 12). The bench prints the
refitted figure as ``sndr_calibrated_here_db`` beside ``sndr_db`` to show what the drift costs.

The fit is least squares on the in-band error of a record of 2048 periods with 13 in-band tones
of 0.15 V rms in all. Jitter, noise and stage 2's quantization are left out of that record,
because a long calibration averages them. Bins beyond the band are weighted by 1e-3, since
filters left free there grow taps near 1e6 that turn stage 2's quantization into in-band error.
Each element is first given a filter of its own, the weights are the first singular vector of
those filters, and the two shared filters are then fitted again with the weights held.

Parameters
----------

Two path transients are used. The trim search's own (path.txt) runs at 1.8 V and 27 °C with the
pins driven through 50 Ω and no delay line, which puts them 2.15° ahead of the stage's pins at
tt in fast mode. The bench's own (model_path.txt) is the same deck at the corner's supply and
temperature, with the source set so that the pins have the stage's amplitude and phase. The
stage at the corner takes its DAC and flash timing from the second, and the calibration stage
from the first (from the second as well at tt, where both are one circuit).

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
   * - DAC delay and gain
     - The same transient: the median time from the edge to each step's midpoint, then delay and gain set so that the model's tone gain over the transient's pattern equals the transient's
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
   * - Output noise density
     - .noise of the residue path at the corner, DAC held at its middle code, without KLU
     - estimate
   * - Comparator offset sigma
     - Not simulated here. The specification's 8 mV stands in (the offset bench reads 4.51 mV at tt)
     - estimate
   * - Comparator noise, dynamic threshold error of each sample
     - Not modelled beyond what the instants carry
     - omitted
   * - DAC clock jitter
     - 5 ps rms Gaussian, fixed seed
     - given

The bench also prints ``decision_errors``, the number of bits of its own transient that no
instant reproduces (2 at tt in fast mode, 0 in slow mode), and ``gain_correction``, the
magnitude of the correction that the DAC's gain took from that transient (0.986 fast, 1.005
slow). The correction also takes up the bits that no instant reproduces.

Figures at typical
------------------

The model's figures come from ``signoff sim signoff/cestra.toml model --corner tt --at fast=1``
and ``--at fast=0``, with the blocks as schematics and the amplifier extracted from its layout.
The transistor leakage in fast mode comes from ``signoff sim signoff/cestra.toml leakage
--corner tt --at fast=1`` on the same netlists, and in slow mode from the leakage bench at tt in
the CI run of 6a22dcb, whose netlists are the same. The slow-mode transistor figure was not
rerun here.

===============================================  =================  =================
Figure                                           Fast mode          Slow mode
===============================================  =================  =================
sndr_db (limit 54 dB)                            55.49              56.30
SNDR without jitter                              55.20              56.40
SNDR without thermal noise                       58.58              59.47
leakage_pct, model                               1.785 % at 120.8°  3.878 % at 85.4°
leakage_pct, transistors                         2.313 % at 104.0°  6.172 % at 76.2°
Model over transistors (goal 0.8414 to 1.1885)   0.772 (-2.25 dB)   0.628 (-4.04 dB)
Path delay, from sample to DAC pulse middle      16.76 ns           31.63 ns
Trim code                                        3                  3
Run time on one core                             5 min 15 s         7 min 2 s
===============================================  =================  =================

Both SNDR rows are met at tt. Both agreement goals are missed. The three attempts on them and their causes are in
doc/notes/model-leakage-agreement.rst. Jitter costs less than the plan's 68.2 dB (fast) because
the amplifier's pole spreads each edge's error over the following samples, and the model's
jitter-only SNDR with ideal blocks is 73.1 dB in fast mode. Thermal noise costs more than the
plan's 66.9 dB. The residue path's output noise from .noise is 85 nV/√Hz from 1 to 2.5 MHz and
rises to 157 nV/√Hz near 10 MHz, and the noise alone limits SNDR to about 58.4 dB in fast mode.
A run takes 5 to 8 minutes, against the aim of about 2, because the trim search's path transient
and the bench's own are each 136 clock periods long.

Held calibration at ss_cold
---------------------------

``signoff sim signoff/cestra.toml model --corner ss_cold --at fast=1`` fits the recombination on
the ss blocks at 1.8 V and 27 °C and judges them at 1.71 V and -40 °C. sndr_db is 37.21 dB
against 55.29 dB when refitted at the corner (trim code 1, leakage_pct 7.20 %), so sndr_fast is
missed at ss_cold. The residue path's transimpedance moves between the two points by -2.8 % at
100 kHz (the feedback resistor's drift), -4.3 % and +5.5° at 10 MHz, and +7.7 % and +8.2° at the
band edge, and the DAC delay moves from 1.48 to 1.69 ns. Given the calibration point's
transimpedance alone, the model at the corner reads 51.4 dB, so the amplifier's closed-loop
response over temperature is most of the loss. In slow mode (``--at fast=0``) the same run gives
36.56 dB held against 55.45 dB refitted (trim code 1, leakage_pct 7.27 %), so sndr_slow is
missed at ss_cold too. ss_hot and ff_cold were not run here.

Planted fault
-------------

The planted circuit fault tests/faults/dac_unit_half_width.patch enters the third DAC unit
source at half its width. signoff's fault run aims it at the row dac_common_current_n, whose
bench takes a few seconds. Applied by hand to a scratch copy at tt:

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

``make model-sweeps`` runs the model bench at tt in both modes if its parameter files are not in
build/model/, then records SNDR against input level and tone frequency, leakage against tone
frequency (each odd tone of the 128-period pattern up to the band edge, at -1 dBFS), and a
spectrum of 16384 clock periods below. The limit of 54 dB applies at -1 dBFS. Below the band
edge the leakage rises to about 19 %, because the delay line is matched to the DAC path, sinc
included, at the band-edge tone, and the quantizer's gain of 1.07 at -1 dBFS is left
uncorrected where the sinc is near 1. The specification holds leakage at the band-edge tone
only. The records below were taken on the parameter files of the tt runs named above.

.. include:: model_sweeps.rst

.. image:: model_sndr_level.png

.. image:: model_sndr_frequency.png

.. image:: model_spectrum.png

.. image:: model_leakage_tone.png

Tests
-----

tests/test_model.py checks the model against closed forms with ideal blocks: an exact delay line
leaves the leakage of the quantizer's describing-function gain (1.0715 at -1 dBFS) times the
sinc (0.9384 at the band-edge tone), stage 2 alone gives 57.68 dB with the amplifier's pole, jitter
alone gives the SNR of impulses spread over the following samples by that pole, and white output
noise gives its own SNR. The recombination's weights follow unequal unit currents, and a
calibration held from another pole costs SNDR. A synthetic path transient gives back its unit
currents, DAC delay and decisions. A parameter file that is missing, cut short or short of a
comparator or a response, a path transient without its current and a bench run without a corner
all fail. No test runs ngspice.

Model leakage against the transistors at typical
================================================

The goals model_agreement_fast and model_agreement_slow hold the model's leakage within 1.5 dB of
the leakage bench's at tt (a ratio of 0.8414 to 1.1885). The transistor figures are 2.313 % in
fast mode (``signoff sim signoff/cestra.toml leakage --corner tt --at fast=1``, amplifier
extracted, phase 104.0° against the pins) and 6.172 % in slow mode (the same bench at tt in the
CI run of 6a22dcb, phase 76.2°, on the same netlists).

Every attempt below is a ``signoff sim signoff/cestra.toml model --corner tt`` run in fast mode.

Attempt 1: instants from the trim search's transient
----------------------------------------------------

Each comparator's sampling instant was fitted on the decisions of the trim search's path
transient, whose pins have no delay line on them and sit 2.15° (306 ps) ahead of the stage's
pins. The model then decided the stage's pattern from those instants and the static
thresholds. Result: 3.722 % at 119.1°, a ratio of 1.609.

Cause. The pattern's 128 samples step through the tone's phase 2π/128 apart (400 ps at the
fast band-edge tone), and every period repeats the same few crossings, so the decisions of one
pattern fix an instant only to a range of up to 400 ps. Over that range the model's leakage runs
from 3.22 to 5.67 %. A search of flips among the twelve samples nearest a threshold shows that
the transistor figure needs flips of samples 6 to 11 mV from a threshold (about 200 ps at the
outer thresholds), so the instants were off by more than the pattern resolves.

Attempt 2: a transient at the stage's own pin phase
---------------------------------------------------

The bench ran its own path transient with the source set so that the pins have the stage's
amplitude and phase (from an AC run of the stage's input network at the code, which matched the
stage transient's pins within 4 ps), and fitted the instants there. Result: 3.915 %, a ratio of
1.693, with two decisions that no instant reproduces and a DAC gain correction of 0.985 at -1.3°.

Cause. The tone fits of this transient were taken on ngspice's uneven time points, which
crowd at the DAC's edges and bias the fit of an NRZ current. The trim search resamples to a
uniform grid first. The bench now does the same.

Attempt 3: the same, with uniform fits
--------------------------------------

Result: 1.785 % at 120.8°, a ratio of 0.772 (-2.25 dB), with the same two decisions
unreproduced and a gain correction of 0.986, which makes the model's tone gain equal to that transient's. The
trim search's own formula, the magnitude of lattice + transimpedance × path gain at the stage's pin phase, gives
1.786 % from the same runs, so the model now carries exactly what the block runs give.

Cause. The residual is between the block runs and the whole stage, not in the model: a path
transient into held summing nodes, with the pins at the stage's phase, and AC runs of the residue
path predict 1.79 % where the whole stage gives 2.31 %. The two residues differ by 4.0 mV as vectors.
Flipping three samples that lie 3 to 9 mV from a threshold would bring the model within 1.0 mV
of the stage, so the stage's comparators likely decide a few samples differently from the path
transient's. The flash's kickback into pins that carry the delay line and the summing nodes' own
swing are in the stage and not in the block runs, but neither was traced. The same stage
transient also moves by such steps with ngspice's truncation-error tolerance alone (2.56 % against
4.27 % at trtol 7 and 1, in the note on leakage near a flash threshold), so an agreement within
1.5 dB at a figure near 2 % rests on how a few samples resolve.

The same bench in slow mode (``--at fast=0``) gives 3.878 % at 85.4° against 6.172 % at 76.2°, a
ratio of 0.628 (-4.04 dB), with no unreproduced decision and a gain correction of 1.005. There,
flips of three samples 3 to 10 mV from a threshold would bring the model within 1.9 mV of the
stage.

Attempt 4: the stage's own decisions
-------------------------------------

The bench now runs the whole stage's transient as the leakage bench does and computes the model's
leakage on that transient's flash decisions (decisions = "stage"), with every tone fit over the
simulator's own points weighted by their trapezoid shares (attempt 2 counted them alike, and the
uniform grid of attempt 3 moved the slow-mode path delay by -244 ps), and with the DAC's rising
and falling delays from the path transient.
``signoff sim signoff/cestra.toml model --corner tt --at fast=1 --at decisions=stage`` gave 1.701 %
against the same transient's 2.313 %, a ratio of 0.735 (-2.67 dB), with only 2 of the model's own
512 decisions differing from the stage's. In slow mode it gave 5.580 % against 6.172 %, a ratio
of 0.904.

Cause. The decisions were no longer the cause. Away from the tone, the stage transient's residue
holds only the DAC's current through the amplifier, so its Fourier coefficients at the pattern's
other bins can be set against the model's on the same decisions. Over the bins that carry the
DAC's spectrum (0.8 to 29 MHz in fast mode, 0.4 to 14.5 MHz in slow mode) the stage's DAC path
was 0.6 % weaker and about 100 ps later than the model's in fast mode, and 0.3 % weaker and about
70 ps later in slow mode. The stage bench loads the retimed outputs d0 to d3 with 10 fF, and the
trim search's path deck leaves them unloaded. With those loads added, the path transient at tt
in fast mode switches the DAC 108 ps later on a rising bit and 51 ps later on a falling one
(1.291 and 1.173 ns against 1.183 and 1.122 ns).

Attempt 5: the stage's output loads in the path transient
---------------------------------------------------------

The model bench now runs its own path transients with the stage bench's loads on d0 to d3. The
first run read 0.691 %, a ratio of 0.299, because two decisions of that transient that no
instant reproduces entered the tone correction (0.986). The correction now compares the
transient's tone gain with the model's on the transient's own codes (0.99991 at -0.55°). The
same run then gives 2.3215 % against 2.3129 %, a ratio of 1.004, in fast mode, and 6.1764 %
against 6.1722 %, a ratio of 1.001, in slow mode, with 2 and 1 of the model's own 512 decisions
differing from the stage's.
A delay error of 15 ps moves the fast-mode figure by at most 0.21 % of full scale (a ratio of
0.09), so the agreement rests on the path transient carrying the stage's loads.

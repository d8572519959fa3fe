Recombination weights from a noisy calibration record
=====================================================

The foreground calibration was first fitted on a quiet record (no noise, no jitter, stage 2
unquantized) of 2048 periods. Once the record held what the chip gives out, with stage 2's
quantization, the noise, the jitter and the dither, the element weights came out 1.4 % from the
unit currents at tt in fast mode (3.5 % with quantization alone), and sndr_db fell from 54.45 to
52.35 dB on the parameter file of a model bench run at tt (``--at fast=1``). A record of 65536
periods did not help (1.3 %), nor did other calibration tones (0.2 to 0.3 V rms, 3 to 13 tones).

Cause. The weights were the first singular vector of the elements' own 33-tap filters, taken over
all their taps. The fit weighs the bins beyond the band by 1e-3, so those filters are barely held
there, and small errors in the record move their out-of-band parts freely. The singular vector
mixed those parts into the weights.

Fix. The weights are now the first singular vector of the filters' in-band responses. On the same
parameter file the noisy calibration gives weights within 0.15 % of the units and 54.10 dB, and
the quiet one 54.12 dB.

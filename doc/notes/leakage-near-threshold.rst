Leakage figure and samples near a flash threshold
================================================

Two stage transients of the same netlists at tt in fast mode (0.95 V input common mode, trim code
3, amplifier extracted) gave leakage of 2.56 % and 4.27 % of stage-2 full scale. They differed
only in the integrator's truncation-error tolerance: ngspice's default trtol of 7 in the first,
trtol=1 in the second. Each setting is settled in itself. A 200th of a period with the default
tolerance read 2.53 %, and a 100th, 50th and 25th of a period with trtol=1 read 4.27, 4.27 and
4.28 %. Neither setting was faster than the bench's, so the bench is unchanged.

Cause
-----

The residues of the two runs differ in four cycles of 128 (cycles 58 to 61 and 122 to 125), by
0.25 V at most. Near an outer threshold the input changes by 11.7 mV from one sample to the next,
so one of the 128 samples lies within a few millivolts of that threshold. The comparator resolves
it one way in one run and the other way in the other. The second half of the tone pattern is the
first half inverted, so the flip comes twice with opposite signs, both at the tone, and moves the
leakage by about 1.7 % of full scale.

The same holds for an ideal 5-level quantizer. Its gain at the tone, taken over the 128 samples
of the pattern, spans 0.15 to 1.9 % of full scale around the continuous describing function as
the tone's phase against the clock moves by one sample (numpy, thresholds at 0.125 and 0.375 V).
A shorter pattern widens the span: 61 cycles with 12 tone periods give up to 4.0 %, 56 cycles
with 11 give 5.9 %. The bench therefore keeps 128 cycles.

Consequence
-----------

A leakage figure carries a step of about 1.7 % of full scale for each sample that lies within
the comparators' resolution of a threshold, so differences of that size between corners, modes,
settings or an error model are not a change in the delay line's match. Comparator offset in
silicon moves these samples in the same way.

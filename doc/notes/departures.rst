Departures from the architecture
================================

The bias generator has no mode pin. cestra_ota halves its own currents in slow mode by switching
in a second diode finger on its reference, and cestra_bias always delivers 20 µA to the OTA. The
result is the same halving of the amplifier's bias with one switch fewer in the bias lines.

The trim search does not use the delay line's AC response alone. It runs the residue path (the
line, the amplifier with its feedback, the held DAC and the bias generator) at the tone for all
eight codes at -40, 27 and 105 °C, with a second AC run that injects the DAC current at the
summing nodes, so that the prediction includes the amplifier at the corner. The flash and DAC
path is simulated once, at 27 °C and 1.8 V, and its current is scaled to each temperature by the
DAC's reference current from the same AC runs.

The fitted delay line does not hold the load rule everywhere. The line behind sections 2 and 3 is
half their own arm resistance, not 1.5 to 2 times, because the rule is a soft penalty in the fit
and the response gains more than the penalty costs (doc/lattice.rst). Every section carries at
least a tenth of the delay.

The loop and hd3 benches run the residue path at the two end trim codes, and the residue-offset
and power-up benches at the typical code, rather than at the code that the trim search picks,
because the search's AC runs and flash and DAC transient would add five to eight CPU-minutes to
each run with the amplifier extracted. The line's load on the summing nodes grows monotonically
with the code, so the worse of the two end codes bounds the searched one. A loop run over all
eight codes at tt and ff_cold, in both modes and at three input common modes, found pm_diff
monotonic in the code and pm_cm within 0.02 deg of its values at the ends.

The estimated wire loads are plain capacitors named cw_*, the one kind of ideal element in the
netlists, because extraction replaces them when a block is drawn.

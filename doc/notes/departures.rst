Departures from the architecture
================================

The bias generator has no mode pin. cestra_ota halves its own currents in slow mode by switching
in a second diode finger on its reference, and cestra_bias always delivers 20 µA to the OTA. The
result is the same halving of the amplifier's bias with one switch fewer in the bias lines.

The common-mode loop of cestra_ota closes inside the block (sense resistors, error amplifier and
the controlled folding sources), so a Tian probe at the output pins would not open it. The loop
bench instead drives the vcm input with an AC source and reads the sense node xota.cm, whose
closed-loop response G gives the loop gain T = G / (1 - G). That node name must survive when the
OTA is drawn and extracted.

The trim search does not use the delay line's AC response alone. It runs the residue path (the
line, the amplifier with its feedback, the held DAC and the bias generator) at the tone for all
eight codes at -40, 27 and 105 °C, with a second AC run that injects the DAC current at the
summing nodes, so that the prediction includes the amplifier at the corner. The flash and DAC
path is simulated once, at 27 °C and 1.8 V, and its current is scaled to each temperature by the
DAC's reference current from the same AC runs.

The fitted delay line puts all of its delay into sections 1 and 4. Sections 2 and 3 keep only the
smallest capacitors, because any delay placed in them raised the leakage (doc/lattice.rst).

The estimated wire loads are plain capacitors named cw_*, the one kind of ideal element in the
netlists, because extraction replaces them when a block is drawn.

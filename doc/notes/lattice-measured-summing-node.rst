Delay line against the measured summing node
============================================

The line fitted with a modelled amplifier (one pole, 60 dB, 400 MHz unity gain) leaked 0.7 % at
the tone. Against the measured closed-loop impedance of the residue amplifier it leaked 12.3 % in
fast mode and 14.4 % in slow mode at the typical code. The model gave 563 Ω differential at the
tone, while the amplifier presents 393 Ω (fast) and 366 Ω (slow), with a similar phase.

The line was fitted again with the measured impedance as its load, read from the table written by
``python3 tools/summing_node.py``. The table must be regenerated whenever the amplifier, the
feedback network or the DAC output changes, and the line fitted again.

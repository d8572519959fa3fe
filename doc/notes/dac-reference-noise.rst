DAC reference noise at the end codes
====================================

The residue path's .noise run (benches/dac_noise.sp, extracted amplifier, trim code 3, tt, fast
mode) gave 333 nV/rtHz at 1 MHz at codes 0 and 4 against 87 nV/rtHz at code 2, and 879 uV rms
from 10 kHz to 20 MHz against 642 uV. At ss_hot it was 1013 against 813 uV. Every unit source
takes its gate from the one node pref, so the noise of the pmos diode, of the nmos copy that feeds
it and of everything behind them (the reference xnref and the bias generator's output) moves all
four units together. At the middle code two units push into each summing node and that noise is
common mode. At an end code all four push into one side and it becomes differential. Per-device
contributions at code 4 (ff_cold, slow mode) put xncopy1 and xnref (4/2 each, flicker and
thermal) at 25 % and 24 % of the output noise power and the pmos diode at 3 %.

The nmos mirror devices (xnref, xncopy1, xncopy2 and every sink) are now 12/6 over 4.7 kohm of
res_high_po each, which divides their noise current by about 2 and their flicker noise by the
area. A res_high_po between the diode and the units' gates, with the units' own 2000 um2 of gate
and a further 2000 um2 pmos capacitor, low-pass filters pref. With 48 kohm the same run gave
77 nV/rtHz and 637 uV at codes 0 and 4 against 65 nV/rtHz and 612 uV at code 2. The resistor is
12 kohm because of the stage's power-up (doc/notes/dac-filter-startup.rst), which gives 113 nV/rtHz
and 658 uV at the end codes (826 against 788 uV at ss_hot).

A larger filter resistor bought little. With 96 or 192 kohm and the same capacitance the band
integral at code 4 fell only from 637 to 631 uV, because the resistor's own noise on pref, which
integrates to kT/C whatever its value, then sets the figure. What is left at the end codes, about
240 uV rms over the middle code's figure at every corner, is mostly that kT/C noise times the
units' transconductance into the feedback resistor. The unit sources' own thermal noise (about
70 uV rms each at the output) and the sinks' (about 43 uV each) are there at every code.

Delay line against the summing-node impedance
=============================================

A fit made with an ideal virtual ground left 4.4 % of leakage at the tone. With the input
impedance of the closed residue amplifier added (an OTA of 300 MHz to 1 GHz unity gain), the same
network leaked 17 to 59 % at the typical trim code. The reverse also holds: the network fitted
with the impedance of a 400 MHz OTA leaks 40 % into an ideal virtual ground at the typical code.

The amplifier's input impedance at the band edge is a few hundred ohms per side, comparable with
the output impedance of section 4, so it is part of the network and cannot be left out of the fit.
The fit now includes it. After the best trim code, the fitted line still leaks 12 % with an OTA of
half the assumed unity gain and 5 % with twice, so the line must be fitted again with the OTA's own
closed-loop input impedance once the OTA is designed.

Drawn finger width and the model bin
====================================

The first drawing of cestra_ota cut every device into fingers of at most 6 um and cut
narrow devices further to make room for their stubs, so the cascode bias diode xnvn
(w=1 l=2) became two fingers of 0.5 um. In the loop testbench on the extracted netlist
(``signoff sim signoff/ota.toml loop --corner tt --at fast=1``) the output common-mode
error was +8.7 mV against -27.9 mV on the schematic, and the common-mode phase margin
fell from 57.7 to 50.6 degrees.

The kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt models are binned in width, with
one bin from 7 to 100 um. Fingers of 5 to 6 um and of 0.5 um fall into narrower bins
than the wide devices of the schematic, which moved the thresholds of the mirrors and of
the cascode bias diode.

Each device is now drawn with the fewest fingers of at most 10 um, so fingers stay at
7 um or more wherever the device is that wide, and a device narrower than 10 um is one
finger. Small devices get longer metal2 bars instead of more fingers. In the same run
the extracted error is -26.7 mV and the common-mode margin 54.7 degrees.

Common-mode loop mirror pole and ratio
======================================

The common-mode controlled folding sources of cestra_ota were first drawn at l=1 and
1 uA per square, which put about 3.5 pF on the error amplifier's diode node. Its pole
fell near 45 MHz, inside the common-mode loop, and the common-mode phase margin at
typical dropped to about 0 degrees.

Shortening the sources and their diode to l=0.35 restored the margin, but the diode
then sat at 0.46 V source-drain at typical and 0.83 V at ss and -40 C against about
0.4 V on the sources. The mirror ratio moved from 2.0 to 2.65 between those corners and
the output common mode settled 120 mV below vcm at typical.

The sources and the diode are now l=1 at about 4 uA per square, which keeps the ratio
within a few percent over the corners and the diode node near 1 pF. The error
amplifier's degeneration was raised to about 7.5 kohm to hold the common-mode phase
margin above 45 degrees at ff, 1.89 V and -40 C. The output common mode then sits
within 35 mV of vcm at typical and at ss, 1.71 V and -40 C.

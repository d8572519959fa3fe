Output common mode with the input common mode at 0.6 V
======================================================

The large-signal common-mode bench first held the driver's common mode at 0.6 V for 1.5 us and
required the output common mode to settle within 10 mV of vcm while it stayed there. At ss, 1.71
V and -40 C in fast mode (schematic) the output common mode sat 186 to 209 mV away from vcm for
the whole step, so the row read 0.

Cause
-----

At 0.6 V on the pins the summing nodes fall to about 0.7 V, and the input pair's tail node,
one lvt gate-source voltage lower, leaves the tail in triode. The pair's current then follows
the input common mode and the error pair cannot make up the difference. The driver's common mode
is specified at 0.90 V with 50 mV of tolerance, so 0.6 V is an overload, not an operating
point.

Fix
---

The bench steps the common mode to 0.6 V and to 1.2 V for 0.5 us each and judges the output
common mode after the driver returns to 0.9 V, as it does after the differential overload.
Both modes then recover within 13 ns of the return.

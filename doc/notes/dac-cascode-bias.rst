DAC cascode bias
================

The first DAC biased its NMOS cascodes from a diode of w=1 l=1 and its PMOS cascodes from a
quarter-size pfet_01v8 diode. At tt the sinks sat at 0.16 V of drain voltage, in triode, and the
PMOS cascode gate fell to 0.27 V, so the full-scale current came out at 51 µA pulled and 65 µA
pushed instead of 62.5 µA each way. The PMOS reference diode also sat at its own source-gate
voltage of 1.3 V against about 0.4 V on the unit sources, which left the units 4 % short.

The NMOS cascode diode is now w=1 l=4, which leaves 0.39 to 0.56 V on the sinks over the corners.
The PMOS cascodes and the steering switches are pfet_01v8_lvt, biased from a weak lvt diode, and
both references are wide-swing cascode mirrors that see the units' own drain voltage. At 0.9 V on
both outputs and 15.625 µA in, the full scale is 62.6 µA pulled and 61.3 to 62.6 µA pushed, and
the common-mode current at the middle code is 0.4 to 1.1 µA a side over tt, ss_cold, ss_hot and
ff_cold.

DAC reference filter and the stage's power-up
=============================================

The first reference filter put 48 kohm between the pmos diode and the units' gate pref, with
2000 um2 of pmos capacitance beside the units' own gates, a time constant of about 1.4 us. The
whole-stage power-up testbench (benches/powerup_stage.sp, ss_cold, fast mode) then read the summing
nodes at 0.817 V between 2.2 and 2.5 us, against 0.85 to 0.95 V, and missed its row. The sinks
follow the reference at once, while the units' gate was still charging through the resistor 1.2 us
after the supply ramp, so the sinks pulled about 25 uA of common-mode current from each summing
node.

The resistor is now 12 kohm (l=25), a time constant near 0.5 us. The same run reads 0.892 V on
both summing nodes and meets the row. The residue path's band noise at codes 0 and 4 at tt in fast
mode rises from 637 to 658 uV rms (879 uV without the filter and the degeneration), and the density
at 1 MHz from 77 to 113 nV/rtHz.

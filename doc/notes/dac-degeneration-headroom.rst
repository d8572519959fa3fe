DAC headroom with degenerated sinks
===================================

The sinks and the nmos reference mirror gained 4.7 kohm of source degeneration (73 mV at
15.625 uA). Raising the sink cascodes' bias ncas by the same 73 mV, so that the sinks and the
reference keep their drain-source margin, left the ncas copy xpcopy with 121 mV at ss_cold and the
sink cascodes with 150 mV at ss_hot in the DAC headroom testbench (benches/dac_headroom.sp,
cm = 0.85 V), against 163 mV worst before.

The ncas resistor is now l=64 (0.48 V) instead of l=67 (0.50 V), which shares the drop between the
ncas copy and the reference. The worst margin is 128.3 mV (xncopy1 at ss_cold), then 139.8 mV at
ss_hot (xnref), against the limit of 100 mV.

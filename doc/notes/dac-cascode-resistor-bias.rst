DAC cascode bias at the crossed hot corners
===========================================

At the crossed corners, the DAC and bias headroom testbench (benches/dac_headroom.sp) gave 67.1 mV
on the ncas copy xpcopy at ss, 1.71 V, 105 C with res and cap low (both input common modes), and
72.4 mV on the unit cascodes at ff, 1.71 V, 105 C with res and cap low (0.95 V), against 100 mV.

Cause
-----

Both cascode gates came from single diodes far denser than the cascodes (the pmos one 1.6/1 and
the nmos one 1/3, each at 15.625 uA). A dense diode's gate voltage falls less with temperature than
that of the sparse cascodes, so at 105 C the split moved towards the sources. At ff, 1.71 V, 105 C
the unit sources kept 224 mV of margin while the cascodes had 71 mV, and at -40 C the cascodes
had 250 to 450 mV. On the nmos side ncas rose to 1.41 V at ss, 105 C with res low, which left the
pmos copy that feeds it 67 mV. The sinks had only 108 mV at ff, 1.89 V, -40 C with res and cap
high, so ncas could not simply be lowered.

Attempt 1: diode at the cascodes' density behind a resistor (applied)
---------------------------------------------------------------------

Each cascode gate is now a diode at the density of the cascodes it drives (pfet_01v8_lvt 10/0.5
and nfet_01v8 2/0.5) in series with a res_high_po_0p69. The sources see the resistor's drop,
0.37 V, and the sinks 0.43 V. The bias current times a res_high_po resistance is flat, so the drop
is nearly the same at every corner. The reference cascode sees the same drain voltage as before,
since it is built at the units' density.

``signoff sim`` of dac_headroom on the schematic at cm 0.85 and 0.95 V:

====================  ===================  =================================
Corner                Headroom (mV)        Common-mode current (uA a side)
====================  ===================  =================================
tt                    180.9                0.16
ss_cold               197.1                -0.72
ss_hot                163.2                0.28
ff_cold               194.0                0.14
ss_cold_rclow         148.5                -1.23
ss_hot_rclow          137.9                0.28
ff_hot_lowv           145.9                0.36
ff_hot_lowv_rchigh    131.0                0.32
ff_cold_rchigh        218.2                0.18
sf_cold               157.4                -1.05
fs_cold               171.0                -0.64
====================  ===================  =================================

Each figure is the worse of the two common modes. The crossed corners were run with
tools/crossings.toml. The worst device is now the reference cascode xnrefc at ff, 1.71 V, 105 C
with res and cap high. These runs already include the resized bias generator, whose amplifier
tail at ss, 105 C had 93 mV with res low before and now keeps at least 154 mV.

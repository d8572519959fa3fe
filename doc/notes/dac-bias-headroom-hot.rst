DAC and bias amplifier headroom at 105 C
========================================

The DAC and bias headroom testbench (benches/dac_headroom.sp) holds the summing nodes at
(2 x 0.95 + vdd/2)/3 and prints vds - vdsat of every device that must stay saturated. Its first
run at ss, 1.71 V, 105 C showed the unit cascodes at -9 mV (vds 0.246 V against vdsat 0.255 V),
the bias amplifier's tail at -47 mV, the cascode of the ncas copy at -390 mV (in triode), that
copy's source at 34 mV and the reference cascode at 78 mV.

The stack from vdd to a summing node near 0.92 V was split unevenly: the unit sources kept
0.24 V of margin while their cascodes had none, and the steering switch took 0.1 V. The
cascodes are now twice as wide, the switches too (0.05 V drop), and a wider pcas diode moves
the split so that both sources and cascodes keep about 0.17 V. The reference cascode was
widened with the unit cascodes, so the reference source sees the units' own drain voltage.
The ncas copy lost its cascode, which could not stay saturated under the 1.4 V gate of the sink
cascodes, and the ncas diode went from l=4 to l=3.

The bias amplifier's tail sat 0.12 V above ground because the input pair needed 0.46 V of gate
voltage at 0.58 V inputs. The pair went from 10/1 to 40/0.5, which runs it near weak inversion,
and the tail and its diode went from l=2 to l=1 at four times the width with the same ratio, so
the tail current is unchanged and its vdsat halves. The worst margin over tt, ss at -40 and
105 C and ff at -40 C, at 0.85 and 0.95 V, is now 114 mV (the tail at ss, 105 C).

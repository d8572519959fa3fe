Bank gates wired by hand in the benches
=======================================

The loop, hd3 and power-up benches instantiated the delay line, the DAC, the amplifier and the
feedback network themselves and tied the slow bank's gates (s and s0 to s2) to the mode pin. The
top cell drives s from the inverse of fast and s0 to s2 from slow and the trim bit, so fast mode
ran with the slow bank on (a section-4 cross arm of 9.06 pF instead of 4.22 pF at code 4) and slow
mode without it. With the banks corrected, pm_diff at ff_cold in slow mode moved from 102.4 to
107.2 deg and hd3 at tt from -89.8 to -86.6 dBc in fast mode, so the printed figures were not
those of the product.

The residue path is now one parent, cestra_residue in spice/cestra.spice, which holds the delay
line, the DAC, the amplifier, Rf and Cf with its switch and every mode and trim driver. The top
cell, the loop, hd3, power-up and residue-offset benches and the leakage bench's trim search
instantiate it and drive only the pins fast and trim0 to trim2.

Residue offset row after the DAC change
=======================================

After the DAC gained its reference filter, its degeneration resistors and the dither cell's
devices, the residue offset testbench (benches/residue_offset.sp, tt, 20 fixed-seed samples)
read -35.78 mV at 3 sigma in slow mode against the row's 35 mV, where it had read -22.3 to
+19.9 mV. The kit draws each instance's mismatch in netlist order, and cestra_dac comes before the
amplifier in cestra_residue, so all twenty samples of the amplifier were new draws.

On 60 samples in slow mode the sigma is 8.87 mV with the new DAC and 8.57 mV with the DAC of commit
5a3f8c2 in the same testbench, so the spread did not change, and the DAC's own differential current
(0.21 uA sigma, about 3.4 mV at the residue) is smaller than before (0.33 uA). A sigma near 8.7 mV
puts 3 sigma near 26 mV, and a 20-sample estimate scatters by about 16 %, so the row can land on
either side of its limit with the draw. The row stands in signoff/pending with these figures.

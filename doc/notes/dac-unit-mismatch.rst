DAC unit mismatch
=================

The first run of the DAC mismatch testbench (benches/dac_mismatch.sp, 20 fixed seeds at tt)
gave 0.59 % sigma over mean for one unit against the architecture's 0.3 %. The unit sources
were pfet_01v8 40/2 at about 0.2 V of overdrive, and the overdrive cannot rise without taking
the margin that the cascodes need at 105 C.

The unit sources are now 100/5 (500 um2, the same w/l), and the reference and the ncas copy
were scaled with them. Thirty samples give 0.21 to 0.24 % for the four units, with the
headroom unchanged.

Dither register simulation cost
===============================

The dither register and its driver are 440 transistors of kit cells (fifteen dfrtp_1 at 28, one
xnor2_1, an inv_1 and two nor2_1), against 270 for the rest of cestra_flash. ngspice's cost per
time point grows with the device count, and the register adds as many evaluations as the flash
with the amplifier, so the transients that contain cestra_flash slowed down although their time
points did not change.

The decks of one leakage testbench run at tt in fast mode were rerun under /usr/bin/time outside
signoff, on the netlists before the register (commit 5a3f8c2) and with it, side by side:

.. list-table::
   :header-rows: 1

   * - Transient
     - Before (CPU s)
     - After (CPU s)
     - Time points before and after
   * - Whole stage (stage.sp)
     - 147.7
     - 325.3
     - 14842 and 14789
   * - Trim search path (path.sp)
     - 70.0
     - 212.8
     - 14783 and 14856

The path transient holds the register in reset and still pays for it. The model testbench runs two
such path transients and the leakage testbench one, so both grow. The transistor count is set by
the fifteen stages of x^15 + x^14 + 1. dfrtp_1 is the smallest kit flip-flop with a reset, and a
flip-flop without one (dfxtp_1, 24 transistors) cannot be seeded within one clock period. A
register of degree 7 (x^7 + x^6 + 1, period 127) would cost about half as much, at the price of a
dither whose spectrum is 63 lines, each with 16 times the amplitude of a line of the 15-stage
sequence against a coherent input tone. The degree was left at 15.

ngspice 45 printed nothing for ``rusage totaltime`` in the leakage testbench's stage deck, so
these times come from /usr/bin/time.

The register and its driver then moved out of cestra_flash into the top cell, on a clkbuf_2 of
its own from the clock pin. The trim search's path deck now leaves the register out, holds the
dither cell's gates low with both switches on as the residue-path benches do, and keeps the
second clock buffer for its load on the clock pin. Rerun under /usr/bin/time at tt in fast mode,
the path transient takes 63.7 CPU s. The stage transient (312.1 s) still holds the register.

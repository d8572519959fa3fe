DAC steps late on rising code bits
==================================

Each unit's switch gates came from a dfxtp_1, whose Q drove the n-side nor2_2 directly and the
p-side one through an inv_1, so the make edge of a falling bit came one gate later than that of a
rising bit. Q also carried the output pin's wire and the back end's load, which slowed Q's rise
only. The model's path transients read the DAC step 118 ps later on a rising bit than on a falling
one at tt in fast mode, and 82 to 176 ps apart over the corners.

The flip-flop is now a dfxbp_1, whose Q and Q_N each drive one nor2_2, so both make edges are one
nor2 after a flip-flop output. The DAC switching testbench at tt in fast mode, summing nodes held,
read a skew (clock edge to the differential current's half step, rising code less falling code)
of 99.0 ps with the output pin still on Q. Taking the pin from Q_N through an inv_1 instead gave
-35.4 ps, since Q_N then carried the extra load. The pin now hangs on a buf_1 from Q, which loads
Q about as the second nor2 input loads Q_N, and the skew reads 5.9 ps. The dither register's last
stage is a dfrbp_1 driving its pair the same way.

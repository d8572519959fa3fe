Delay line after rounding
=========================

A refit with no lower bound on the capacitance of sections 2 and 3 drove both to a few attofarads
and reached 0.68 % of leakage at the tone. The layout step replaced those capacitors with the
smallest MIM square and one switch unit per bank, and the rounded network leaked 2.61 % in fast
mode.

The fit now finishes with a derivative-free search on the rounded layout, which keeps real
capacitors in sections 2 and 3, so the printed leakage is that of the netlist. A floor of 3 % of
the delay in each of sections 2 and 3 was also tried and cost 0.3 % at typical and 1.4 % at
ss_hot, so it was left out.

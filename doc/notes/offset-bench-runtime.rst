Offset testbench run time
=========================

The first offset testbench set the input with alterparam and reset on every
bisection step. Each reset parses the whole netlist again with the kit models,
so one sample took about 9 s of CPU against a 5 s budget. The steps now change
the DC value of the two input sources with alter, and run 1.4 clock periods
after the first edge instead of five periods. One sample takes about 2 s.

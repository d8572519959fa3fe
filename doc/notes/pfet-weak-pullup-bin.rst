Weak pull-up model bin
======================

The start-up detector of cestra_bias first used a sky130_fd_pr__pfet_01v8 of w=0.42
l=20 as its weak pull-up. At the ss corner ngspice stops on the BSIM4 parameter check
of that bin (Pclm is negative), so no ss run could start. The pull-up is now w=1 l=8.

Delay line with rising impedance
================================

The first fit stepped the arm resistance up by 1.5 to 2 times from each section to the next
(492, 738 and 1108 Ω, then 831 Ω halves in section 4). The fit moved almost all of the delay into
section 1, where the small arm resistance needs a large capacitor (12.8 pF fast, 25 pF slow per
arm), and ran into the 76 pF MIM budget. With an ideal virtual ground it left 13 to 23 % of
leakage at the tone.

The cause is the input capacitance of a lattice section, which is close to its cross capacitance
because the cross capacitor sees nearly the full differential input. A section driving it through
a large arm resistance forms a low-pass filter. The line was rescaled so that the resistance of the
line behind each of the first three sections is 1.5 to 2 times its own arm, which makes the first
arm the largest. The refit leaks under 1 % at the tone with 35 pF of MIM.

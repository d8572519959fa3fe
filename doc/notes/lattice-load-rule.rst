Delay line fitted against a hard load rule
==========================================

The first fits bounded the load ratio of each of the first three sections to 1.5 to 2 and fitted
each capacitance as exp(x). Two of the bounds ended active, and a section whose capacitance shrank
lost its gradient with it and could not grow back, so sections 2 and 3 were left with the
smallest MIM squares and the line carried its delay in sections 1 and 4 only (4.69 % fast and
4.32 % slow at the tone before transistors).

The fit now lets each ratio range over 0.5 to 3 with the 1.5 to 2 rule as a soft penalty, fits
the logarithm of each capacitance within fixed bounds so that the gradient never vanishes, adds
a penalty below a tenth of the delay in any section, and starts from six points (equal delays,
delay at both ends and delay falling along the line, at two load ratios). Banks that would add
less than 20 fF are left out with their switches.

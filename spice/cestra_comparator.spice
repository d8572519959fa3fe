.subckt cestra_comparator inp inn clk outp outn vdd vss

* strongarm
* tail: wide for a fast edge, minimum length
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: 1.5 um2 each for about 4 mV offset sigma in all
xinp xp inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* kickback cancellation
* each input also drives a device whose channel empties as clk rises, while the input device's
* channel fills as the tail falls. The gate charge of both depends on the input in the same way,
* so a comparator far from its threshold no longer pulls its higher input down against the other
xcancelp clk inp clk vss sky130_fd_pr__nfet_01v8 w=4.9 l=0.25 ad=1.421 as=1.421 pd=10.38 ps=10.38
xcanceln clk inn clk vss sky130_fd_pr__nfet_01v8 w=4.9 l=0.25 ad=1.421 as=1.421 pd=10.38 ps=10.38
* latch pairs: l=0.3 so their mismatch adds little after the input gain
xlatchnp lp ln xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchnn ln lp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* minimum devices, a half period is ample to precharge
xresetlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch
* nand pair driven low by the winning latch node, which holds the state through reset
* minimum devices load both latch nodes equally
xnandppa outp lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandppb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandpna outp outn nandpmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandpnb nandpmid lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandnpa outn ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandnpb outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandnna outn outp nandnmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandnnb nandnmid ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cestra_comparator

.subckt cestra_ota inp inn outp outn cm cmg vcm ibias fast fastb vdd vss

* bias reference, 1 uA per square on every l=1 mirror
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* slow mode adds an equal diode finger, which halves every mirrored current
xnbx nbx ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswb ibias fastb nbx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

xnpb pb ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xppb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnvp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* narrow diode leaves about 0.38 V across the folding sources
xpvp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvn vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long diode leaves about 0.3 V across the sinks
xnvn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 400 uA a side in weak inversion, so that the pair and not the folding devices sets the
* noise. The bodies tie to the tail in their own well, which keeps 0.2 V on the tail at
* 0.85 V input, ss and -40 C
xinp fp inp tail tail sky130_fd_pr__nfet_01v8_lvt w=213.3 l=0.18 ad=61.857 as=61.857 pd=427.18 ps=427.18
xinn fn inn tail tail sky130_fd_pr__nfet_01v8_lvt w=213.3 l=0.18 ad=61.857 as=61.857 pd=427.18 ps=427.18
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58

* folding sources, 450 uA, all of it set by the common-mode loop
* With no fixed pmos part, the current they must supply (sink plus half tail) and the
* error amplifier's tails are all nmos l=1 mirrors of ibias, so the balance holds over
* corners. l=0.35 keeps the pc node pole far above the common-mode crossover
xpcp fp pc vdd vdd sky130_fd_pr__pfet_01v8 w=113.4 l=0.35 ad=32.886 as=32.886 pd=227.38 ps=227.38
xpcn fn pc vdd vdd sky130_fd_pr__pfet_01v8 w=113.4 l=0.35 ad=32.886 as=32.886 pd=227.38 ps=227.38

* cascodes and sinks
* The sinks carry 50 uA, just enough for the cascodes, since their noise comes straight
* to the folding nodes
xpkp gp vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58
xpkn gn vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58
xnkp gp vcn kp vss sky130_fd_pr__nfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnkn gn vcn kn vss sky130_fd_pr__nfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnsp kp ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xnsn kn ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* output stage, 500 uA a side for a second pole near 400 MHz into 1 pF and the feedback
xn2p outp gp vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn2n outn gn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58
xp2n outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58

* miller compensation with about 1/gm2 of nulling resistance
* The cross-coupled pair subtracts from the direct one for differential signals and adds
* for common mode: 0.30 pF sets the differential crossover above 100 MHz for the band-edge
* gain, and 1.26 pF keeps the common-mode crossover where the error pair's gain wants it
xrzp gp zp vss sky130_fd_pr__res_high_po_5p73 l=4
xrzn gn zn vss sky130_fd_pr__res_high_po_5p73 l=4
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7
xcxp zp outn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcxn zn outp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* common-mode sense, 40 kohm per side
xrsp outp cm vss sky130_fd_pr__res_high_po_0p35 l=36.5
xrsn outn cm vss sky130_fd_pr__res_high_po_0p35 l=36.5
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode error amplifier
* the sense node cm and the gate cmg are separate pins joined by the parent, so the loop
* can be broken there after extraction
* Two pairs share the loads pc and pd. The degenerated pair alone sets the crossover. The
* bare pair behind a low-pass of xrl and the gates of xcl and xm3 (about 400 kHz) adds about
* four times its transconductance at low frequency, which divides every current error at pc,
* in the mirror and between the tails by that much.
* 100 uA a side, about 3.8 kohm between the split tails. Both bodies sit at the midpoint
* em, so the pair shares one well
xm1 pc cmg e1 em sky130_fd_pr__nfet_01v8_lvt w=108 l=0.18 ad=31.32 as=31.32 pd=216.58 ps=216.58
xm2 pd vcm e2 em sky130_fd_pr__nfet_01v8_lvt w=108 l=0.18 ad=31.32 as=31.32 pd=216.58 ps=216.58
xrd1 e1 em vss sky130_fd_pr__res_high_po_0p35 l=1
xrd2 em e2 vss sky130_fd_pr__res_high_po_0p35 l=1
xne1 e1 ibias vss vss sky130_fd_pr__nfet_01v8 w=100.1 l=1 ad=29.029 as=29.029 pd=200.78 ps=200.78
xne2 e2 ibias vss vss sky130_fd_pr__nfet_01v8 w=100.1 l=1 ad=29.029 as=29.029 pd=200.78 ps=200.78

* low-frequency pair
* Its tail stays at 100 uA a side, no more than the fast pair's, so that the fast pair can
* still take its whole current while the low-pass recovers from an overload. l=1 for matching,
* since its own offset reaches the output directly
xrl cmg gl vss sky130_fd_pr__res_high_po_0p35 l=91
xcl vss gl vss vss sky130_fd_pr__nfet_01v8 w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58
xm3 pc gl el el sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xm4 pd vcm el el sky130_fd_pr__nfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xne3 el ibias vss vss sky130_fd_pr__nfet_01v8 w=200.2 l=1 ad=58.058 as=58.058 pd=401.98 ps=401.98

* mirror reference, 200 uA, 1:2.25 to the folding sources
* The cascode holds pa at the folding node voltage, so the ratio does not move with the
* diode's vds. Standard vt here, because lvt leaves the cascode in triode at ss and 105 C
xpc pa pc vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.35 ad=14.616 as=14.616 pd=101.38 ps=101.38
xpck pc vcp pa vdd sky130_fd_pr__pfet_01v8_lvt w=67.2 l=0.35 ad=19.488 as=19.488 pd=134.98 ps=134.98
* xm2's load holds its drain near pc
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.35 ad=14.616 as=14.616 pd=101.38 ps=101.38

.ends cestra_ota

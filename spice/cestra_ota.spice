.subckt cestra_ota inp inn outp outn cm cmg vcm ibias fast fastb vdd vss

* bias reference, 1 uA per square on every l=1 mirror
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* slow mode adds an equal diode finger, which halves every mirrored current
xnbx nbx ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xswb ibias fastb nbx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

xnpf pf ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xppf pf pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnpb pb ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xppb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnvp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* narrow diode leaves about 0.38 V across the folding sources
xpvp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpvn vcn pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long diode leaves about 0.3 V across the sinks
xnvn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 150 uA a side in weak inversion for gm. The bodies tie to the tail in their own well,
* which keeps 0.2 V on the tail at 0.85 V input, ss and -40 C
xinp fp inp tail tail sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58
xinn fn inn tail tail sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* folding sources, fixed part 80 uA, below the 100 uA sinks
xpfp fp pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
xpfn fn pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1 ad=24.36 as=24.36 pd=168.58 ps=168.58
* common-mode controlled part, 160 uA. It can shut off entirely, so the loop recovers
* with the pair off during power-up. l=1 at 4 uA per square keeps the ratio over corners
* and the diode node pole above the common-mode crossover
xpcp fp pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58
xpcn fn pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=1 ad=12.18 as=12.18 pd=84.58 ps=84.58

* cascodes
xpkp gp vcp fp vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58
xpkn gn vcp fn vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 ad=10.15 as=10.15 pd=70.58 ps=70.58
xnkp gp vcn kp vss sky130_fd_pr__nfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnkn gn vcn kn vss sky130_fd_pr__nfet_01v8 w=25 l=0.25 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnsp kp ibias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xnsn kn ibias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* output stage, 500 uA a side for a second pole near 400 MHz into 1 pF and the feedback
xn2p outp gp vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn2n outn gn vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58
xp2n outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 ad=72.5 as=72.5 pd=500.58 ps=500.58

* miller compensation, 0.65 pF with about 1/gm2 of nulling resistance
xrzp gp zp vss sky130_fd_pr__res_high_po_5p73 l=4
xrzn gn zn vss sky130_fd_pr__res_high_po_5p73 l=4
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* common-mode sense, 40 kohm per side
xrsp outp cm vss sky130_fd_pr__res_high_po_0p35 l=36.5
xrsn outn cm vss sky130_fd_pr__res_high_po_0p35 l=36.5
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode error amplifier
* the sense node cm and the gate cmg are separate pins joined by the parent, so the loop
* can be broken there after extraction
* 80 uA a side. Degeneration of about 7.5 kohm between split tails costs no headroom
* and keeps the common-mode crossover near 30 to 55 MHz
xm1 pc cmg e1 e1 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 pd vcm e2 e2 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrd e1 e2 vss sky130_fd_pr__res_high_po_0p35 l=7
xne1 e1 ibias vss vss sky130_fd_pr__nfet_01v8 w=85 l=1 ad=24.65 as=24.65 pd=170.58 ps=170.58
xne2 e2 ibias vss vss sky130_fd_pr__nfet_01v8 w=85 l=1 ad=24.65 as=24.65 pd=170.58 ps=170.58
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends cestra_ota

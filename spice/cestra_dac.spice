.subckt cestra_dac outp outn dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ibias vdd vss

* reference, 15.625 uA in
* wide-swing cascode so the reference sees the sinks' drain voltage
xnrefc ibias ncas nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref nref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias for the pmos sources and both cascode gates
xncopy1 pref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncopy2 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref pr1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xprefc pref pcas pr1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* each cascode gate is a diode at the cascodes' own density behind a resistor, so the sources
* keep the resistor's drop (0.37 V) and the sinks 0.43 V. The bias current times a res_high_po
* resistance is flat, so the split holds over temperature, where the diodes alone let the pmos
* cascodes leave saturation at 105 C and 1.71 V
xrpcas vdd pcastop vss sky130_fd_pr__res_high_po_0p69 l=49.16
xpcasb pcas pcas pcastop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ncas needs no accurate current, so its copy has no cascode
xpcopy ncas pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xncasb ncas ncas ncasbottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrncas ncasbottom vss vss sky130_fd_pr__res_high_po_0p69 l=57.32

* unit sources, 31.25 uA each
* 500 um2 each for 0.25 % sigma, since the overdrive cannot rise without costing the headroom
xps0 ps0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xps1 ps1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xps2 ps2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xps3 ps3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=5 ad=29 as=29 pd=200.58 ps=200.58
xpc0 pc0 pcas ps0 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc1 pc1 pcas ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc2 pc2 pcas ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc3 pc3 pcas ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* steering pairs, lvt for a full gate drive at 1.71 V, wide for a 50 mV drop
xsp0 outp dp0 pc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn0 outn dn0 pc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp1 outp dp1 pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn1 outn dn1 pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp2 outp dp2 pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn2 outn dn2 pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp3 outp dp3 pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn3 outn dn3 pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* matched sinks, 62.5 uA a side, so no common-mode current reaches the summing nodes
xnsp0 nsp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsp1 nsp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsp2 nsp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsp3 nsp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsn0 nsn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsn1 nsn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsn2 nsn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsn3 nsn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp outp ncas nsp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncn outn ncas nsn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cestra_dac

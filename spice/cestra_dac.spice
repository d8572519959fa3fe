.subckt cestra_dac outp outn dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ddp ddn ibias vdd vss

* reference, 15.625 uA in
* wide-swing cascode so the reference sees the sinks' drain voltage
* every nmos mirror device is 12/6 over its own 4.7k of res_high_po (73 mV), which holds the
* full scale's sigma near 0.5 % and halves the mirror's noise current
xnrefc ibias ncas nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref nref ibias nrefs vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrnref nrefs vss vss sky130_fd_pr__res_high_po_2p85 l=40

* bias for the pmos sources and both cascode gates
xncopy1 pdiode ibias ncopy1s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrncopy1 ncopy1s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xncopy2 pcas ibias ncopy2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrncopy2 ncopy2s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xpref pr1 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xprefc pdiode pcas pr1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference filter
* pref is common to every unit, so the diode's noise and everything behind it reaches the
* summing nodes in proportion to the code. 12k into the units' gates and 2000 um2 of pmos gate
* low-pass it near 300 kHz. A larger resistor lowers the noise little, since its own noise on
* pref integrates to kT/C, and it delays the units' start-up behind the sinks'
xrfilter pdiode pref vss sky130_fd_pr__res_high_po_0p69 l=25
xcfilter vdd pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58

* each cascode gate is a diode at the cascodes' own density behind a resistor, so the sources
* keep the resistor's drop (0.37 V) and the sinks 0.48 V, of which the degeneration takes
* 73 mV. The bias current times a res_high_po resistance is flat, so the split holds over
* temperature, where the diodes alone let the pmos cascodes leave saturation at 105 C and 1.71 V
xrpcas vdd pcastop vss sky130_fd_pr__res_high_po_0p69 l=49.16
xpcasb pcas pcas pcastop vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ncas needs no accurate current, so its copy has no cascode
xpcopy ncas pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.58 ps=100.58
xncasb ncas ncas ncasbottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrncas ncasbottom vss vss sky130_fd_pr__res_high_po_0p69 l=64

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

* dither cell, an eighth of a unit (3.906 uA) at the units' density
xpsd psd pref vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=5 ad=3.625 as=3.625 pd=25.58 ps=25.58
xpcd pcd pcas psd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* steering pairs, lvt for a full gate drive at 1.71 V, wide for a 50 mV drop
xsp0 outp dp0 pc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn0 outn dn0 pc0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp1 outp dp1 pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn1 outn dn1 pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp2 outp dp2 pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn2 outn dn2 pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp3 outp dp3 pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn3 outn dn3 pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspd outp ddp pcd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnd outn ddn pcd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matched sinks, 62.5 uA a side and half the dither cell, so no common-mode current reaches the
* summing nodes
xnsp0 nsp ibias nsp0s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsp1 nsp ibias nsp1s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsp2 nsp ibias nsp2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsp3 nsp ibias nsp3s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnspd nsp ibias nspds vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnsn0 nsn ibias nsn0s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsn1 nsn ibias nsn1s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsn2 nsn ibias nsn2s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsn3 nsn ibias nsn3s vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnsnd nsn ibias nsnds vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrnsp0 nsp0s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsp1 nsp1s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsp2 nsp2s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsp3 nsp3s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsn0 nsn0s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsn1 nsn1s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsn2 nsn2s vss vss sky130_fd_pr__res_high_po_2p85 l=40
xrnsn3 nsn3s vss vss sky130_fd_pr__res_high_po_2p85 l=40
* the dither's halves run at an eighth of the sinks' density, so eight times the resistance
xrnspd nspds vss vss sky130_fd_pr__res_high_po_0p35 l=37.4
xrnsnd nsnds vss vss sky130_fd_pr__res_high_po_0p35 l=37.4
xncp outp ncas nsp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncn outn ncas nsn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cestra_dac

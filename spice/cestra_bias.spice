.subckt cestra_bias vcm ibota ibflash ibdac vdd vss

* core mirror, 10 uA a branch at typical
* 288 um2 at w/l 2 holds the mirror's share of the output current error near 0.1 % sigma. A lower
* w/l would match better still, but it pulls g below what the amplifier's output can reach at
* ss and sf, 1.71 V and -40 C
xpa a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpb b g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pnp branches 1 to 8. r1 over r0 near 10 sets the bandgap voltage to 1.251 V,
* flat to 0.2% from -40 to 105 C
* each resistor is two in parallel at twice the length, since their mismatch alone set 0.5 % of
* the output current at one length
xqa vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1a a vss vss sky130_fd_pr__res_high_po_0p69 l=530.11
xr1c a vss vss sky130_fd_pr__res_high_po_0p69 l=530.11
xr1b b vss vss sky130_fd_pr__res_high_po_0p69 l=530.11
xr1d b vss vss sky130_fd_pr__res_high_po_0p69 l=530.11
xr0a b eb vss sky130_fd_pr__res_high_po_0p69 l=53
xr0b b eb vss sky130_fd_pr__res_high_po_0p69 l=53
xqb1 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* amplifier, nmos input for 0.58 V inputs at 105 C
* the pair's offset moves the output current by about 1 % per mV, so it is 400 um2 a side. At w/l
* 100 it runs in weak inversion, and its common source stays high enough for the tail at 105 C
xia ao a tn tn sky130_fd_pr__nfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
xib dm b tn tn sky130_fd_pr__nfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58
* the load is half a core device, so dm sits at g at every corner
xpd dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpo ao dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtl tn nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpt nt g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the mirror gates and the 1.9 pF below set the dominant pole. The series resistor is the
* loop-gain probe point
xrg ao g vss sky130_fd_pr__res_high_po_0p69 l=10
xcg g vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* a branch copy into 0.75 r1 turns the detector on only once the pnps conduct, so the
* resting state with equal resistor-only branch voltages is released as well as zero current
xps x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrx x vss vss sky130_fd_pr__res_high_po_0p69 l=197.6
xpu y vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst g y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 20, 10 and 15.625 uA, the same l and density as the branches
xpota ibota g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 0.5 % narrow, which centres the flash thresholds' scale between ss at 105 C (+1.0 %) and ff at
* -40 C (-1.1 %), since the string's own RC loss adds to the high end in the dynamic figure
xpflash ibflash g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.88 l=12 ad=6.925 as=6.925 pd=48.34 ps=48.34
xpdac ibdac g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.5 l=12 ad=10.875 as=10.875 pd=75.58 ps=75.58

* vdd/2, about 8 uA
xrcmt vdd vcm vss sky130_fd_pr__res_high_po_0p69 l=200
xrcmb vcm vss vss sky130_fd_pr__res_high_po_0p69 l=200

.ends cestra_bias

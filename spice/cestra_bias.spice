.subckt cestra_bias vcm ibota ibflash ibdac vdd vss

* core mirror, 10 uA a branch at typical
xpa a g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb b g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pnp branches 1 to 8. r1 over r0 near 10 sets the bandgap voltage to 1.251 V,
* flat to 0.2% from -40 to 105 C
xqa vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1a a vss vss sky130_fd_pr__res_high_po_0p69 l=264.5
xr1b b vss vss sky130_fd_pr__res_high_po_0p69 l=264.5
xr0 b eb vss sky130_fd_pr__res_high_po_0p69 l=25.94
xqb1 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40

* amplifier, nmos input for 0.58 V inputs at 105 C, its pmos load sits near g
* the wide short pair runs near weak inversion, so its common source stays high enough for
* the tail to keep 0.1 V of margin at ss and 105 C
xia ao a tn tn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xib dm b tn tn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpd dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo ao dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtl tn nt vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpt nt g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1.9 pF on the mirror gates is the dominant pole. The series resistor is the loop-gain
* probe point and adds a zero near 16 MHz
xrg ao g vss sky130_fd_pr__res_high_po_0p69 l=10
xcg g vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* a branch copy into 0.75 r1 turns the detector on only once the pnps conduct, so the
* resting state with equal resistor-only branch voltages is released as well as zero current
xps x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx x vss vss sky130_fd_pr__res_high_po_0p69 l=197.6
xpu y vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdet y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst g y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 20, 10 and 15.625 uA, the same l as the branches
xpota ibota g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpflash ibflash g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdac ibdac g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58

* vdd/2, about 8 uA
xrcmt vdd vcm vss sky130_fd_pr__res_high_po_0p69 l=200
xrcmb vcm vss vss sky130_fd_pr__res_high_po_0p69 l=200

.ends cestra_bias

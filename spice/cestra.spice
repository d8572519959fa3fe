.subckt cestra_feedback outp outn sp sn fast fastb vdd vss
* rf: gain rf over the lattice's 4k is 2, same strip width as the lattice for tracking
xrfp outp sp vss sky130_fd_pr__res_high_po_2p85 l=68.98
xrfn outn sn vss sky130_fd_pr__res_high_po_2p85 l=68.98
* cf: 1.0 pF puts the pole at 19.9 MHz
xcfp outp sp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfn outn sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* slow mode adds 1.0 pF for a 9.95 MHz pole
xcsp outp cslowp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn outn cslown sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* mode switches sit on the summing-node side, where the swing is small
* bodies tie to the capacitor side, so they need their own wells
xswnp cslowp fastb sp cslowp sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswpp cslowp fast sp cslowp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswnn cslown fastb sn cslown sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswpn cslown fast sn cslown sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cestra_feedback

* The residue path is the only home of the delay line, the DAC, the amplifier, its feedback and
* the mode and trim drivers. Two pairs of pins stay apart so that benches can break the loops:
* the amplifier's outputs (outp, outn) and the feedback side (fbp, fbn), and the common-mode
* sense node (cm) and the error amplifier's gate (cmg). The top cell joins both pairs.
.subckt cestra_residue vinp vinn sp sn outp outn fbp fbn cm cmg dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3
+ ddp ddn fast trim0 trim1 trim2 vcm ibota ibdac vdd vss

xlattice vinp vinn sp sn t0 t0b t1 t1b t2 t2b s sb s0 s0b s1 s1b s2 s2b vdd vss cestra_lattice
xdac sp sn dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 ddp ddn ibdac vdd vss cestra_dac
xota sn sp outp outn cm cmg vcm ibota fastd fastb vdd vss cestra_ota
xfeedback fbp fbn sp sn fastd fastb vdd vss cestra_feedback

* mode drivers
xfastbuf fast vss vss vdd vdd fastd sky130_fd_sc_hd__buf_2
xfastinv fast vss vss vdd vdd fastb sky130_fd_sc_hd__inv_2
xslowinv fast vss vss vdd vdd s sky130_fd_sc_hd__inv_4
xslowbuf fast vss vss vdd vdd sb sky130_fd_sc_hd__buf_4

* trim drivers, the slow bank's bits are slow and trim
xt0buf trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_2
xt0inv trim0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_2
xt1buf trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_2
xt1inv trim1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_2
xt2buf trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_2
xt2inv trim2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_2
xs0nor fast t0b vss vss vdd vdd s0 sky130_fd_sc_hd__nor2_2
xs0inv s0 vss vss vdd vdd s0b sky130_fd_sc_hd__inv_2
xs1nor fast t1b vss vss vdd vdd s1 sky130_fd_sc_hd__nor2_2
xs1inv s1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_2
xs2nor fast t2b vss vss vdd vdd s2 sky130_fd_sc_hd__nor2_2
xs2inv s2 vss vss vdd vdd s2b sky130_fd_sc_hd__inv_2

* estimated wire loads of the nets that leave the drawn amplifier
cw_sp sp vss 40f
cw_sn sn vss 40f
cw_fastd fastd vss 10f
cw_fastb fastb vss 10f

.ends cestra_residue

.subckt cestra vinp vinn voutp voutn clk rstb fast trim0 trim1 trim2 d0 d1 d2 d3 dither vdd vss

xresidue vinp vinn sp sn voutp voutn voutp voutn cm cm dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3
+ ddp ddn fast trim0 trim1 trim2 vcm ibota ibdac vdd vss cestra_residue
xflash vinp vinn clkf ibflash d0 d1 d2 d3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd vss cestra_flash
xdither clkd rstb dither ddp ddn vdd vss cestra_dither
xbias vcm ibota ibflash ibdac vdd vss cestra_bias

* clocks
xclock clk vss vss vdd vdd clkf sky130_fd_sc_hd__clkbuf_4
* the dither register has a buffer of its own, so that the benches of the flash path can leave it
* out. clkbuf_2 for fifteen clock pins of 1.8 fF and the wire
xditherclock clk vss vss vdd vdd clkd sky130_fd_sc_hd__clkbuf_2

* estimated wire loads
cw_vinp vinp vss 40f
cw_vinn vinn vss 40f
cw_voutp voutp vss 30f
cw_voutn voutn vss 30f
cw_clkf clkf vss 30f
cw_clkd clkd vss 10f
cw_vcm vcm vss 20f
cw_ibota ibota vss 20f
cw_ibflash ibflash vss 20f
cw_ibdac ibdac vss 20f

.ends cestra

.subckt cestra_flash vinp vinn clk ibias q0 q1 q2 q3 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 vdd vss

* reference mirrors
* every mirror is self-cascoded, the upper device with 8 times the lower's w/l
* lower devices: l=12, because the reference's own mismatch scales every threshold. They sit
* behind the upper devices, so their size does not load the string ends
* upper devices: l=1, which halves the string ends' capacitance against l=2 and still keeps the
* net pin current under 0.5 uA
xnreflow nrefmid ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnrefhigh ibias ibias nrefmid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnpreflow nprefmid ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnprefhigh pref ibias nprefmid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xppreflow pprefmid pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpprefhigh pref pref pprefmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* string on vinp
* six 6.25k units, so every segment scales with the bias resistor
xsourcelowp sourcepmid pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsourcehighp p_plus188 pref sourcepmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrp0 p_plus188 p_plus125 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrp1 p_plus125 p_plus63 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrp2 p_plus63 vinp vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrp3 vinp p_minus63 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrp4 p_minus63 p_minus125 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrp5 p_minus125 p_minus188 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xsinkhighp p_minus188 ibias sinkpmid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinklowp sinkpmid ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
* off dummies give both ends the same capacitance, so kickback stays common mode
xdummynp p_plus188 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdummypp p_minus188 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* string on vinn
xsourcelown sourcenmid pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsourcehighn n_plus188 pref sourcenmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn0 n_plus188 n_plus125 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrn1 n_plus125 n_plus63 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrn2 n_plus63 vinn vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrn3 vinn n_minus63 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrn4 n_minus63 n_minus125 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xrn5 n_minus125 n_minus188 vss sky130_fd_pr__res_high_po_1p41 l=25.93
xsinkhighn n_minus188 ibias sinknmid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinklown sinknmid ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdummynn n_plus188 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdummypn n_minus188 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* tap delay matching
* the outer taps sit three string units from the pin behind the ends' capacitance, so the inner
* taps reach their comparators through about four more units of the same resistor. The delay
* then stays matched over the corners, which a narrower resistor did not do
xmatchp1 p_plus63 p_plus63_delayed vss sky130_fd_pr__res_high_po_1p41 l=102
xmatchn1 n_minus63 n_minus63_delayed vss sky130_fd_pr__res_high_po_1p41 l=102
xmatchp2 p_minus63 p_minus63_delayed vss sky130_fd_pr__res_high_po_1p41 l=102
xmatchn2 n_plus63 n_plus63_delayed vss sky130_fd_pr__res_high_po_1p41 l=102

* comparators
xcomparator0 p_plus188 n_minus188 clk decision0 decision0b vdd vss cestra_comparator
xcomparator1 p_plus63_delayed n_minus63_delayed clk decision1 decision1b vdd vss cestra_comparator
xcomparator2 p_minus63_delayed n_plus63_delayed clk decision2 decision2b vdd vss cestra_comparator
xcomparator3 p_minus188 n_plus188 clk decision3 decision3b vdd vss cestra_comparator

* retiming
* dfxbp_1 gives both phases of each decision, and each phase drives one switch gate's nor2, so
* the make edge comes one gate after the flip-flop whichever way the bit goes. The output pin
* hangs on a buf_1, so the back end's load does not slow the rising bits alone
xretime0 clk decision0 vss vss vdd vdd bit0 bitb0 sky130_fd_sc_hd__dfxbp_1
xretime1 clk decision1 vss vss vdd vdd bit1 bitb1 sky130_fd_sc_hd__dfxbp_1
xretime2 clk decision2 vss vss vdd vdd bit2 bitb2 sky130_fd_sc_hd__dfxbp_1
xretime3 clk decision3 vss vss vdd vdd bit3 bitb3 sky130_fd_sc_hd__dfxbp_1
xoutput0 bit0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_1
xoutput1 bit1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1
xoutput2 bit2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_1
xoutput3 bit3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_1

* dac drivers
* each switch gate comes from a nor2 that also waits for its partner's gate, so a switch turns
* off only after the other one has turned on, on both edges
xdriven0 bit0 dp0 vss vss vdd vdd dn0 sky130_fd_sc_hd__nor2_2
xdrivep0 bitb0 dn0 vss vss vdd vdd dp0 sky130_fd_sc_hd__nor2_2
xdriven1 bit1 dp1 vss vss vdd vdd dn1 sky130_fd_sc_hd__nor2_2
xdrivep1 bitb1 dn1 vss vss vdd vdd dp1 sky130_fd_sc_hd__nor2_2
xdriven2 bit2 dp2 vss vss vdd vdd dn2 sky130_fd_sc_hd__nor2_2
xdrivep2 bitb2 dn2 vss vss vdd vdd dp2 sky130_fd_sc_hd__nor2_2
xdriven3 bit3 dp3 vss vss vdd vdd dn3 sky130_fd_sc_hd__nor2_2
xdrivep3 bitb3 dn3 vss vss vdd vdd dp3 sky130_fd_sc_hd__nor2_2

* wire loads
cw_clk clk vss 20f
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_q3 q3 vss 10f
cw_dp0 dp0 vss 10f
cw_dn0 dn0 vss 10f
cw_dp1 dp1 vss 10f
cw_dn1 dn1 vss 10f
cw_dp2 dp2 vss 10f
cw_dn2 dn2 vss 10f
cw_dp3 dp3 vss 10f
cw_dn3 dn3 vss 10f
.ends cestra_flash

.subckt cestra_dither clk rstb dither ddp ddn vdd vss

* x^15 + x^14 + 1 with xnor feedback, so the all-zero state that the reset gives is on the
* sequence. dfrtp_1 is the smallest kit flip-flop with a reset
xstage1 clk feedback rstb vss vss vdd vdd stage1 sky130_fd_sc_hd__dfrtp_1
xstage2 clk stage1 rstb vss vss vdd vdd stage2 sky130_fd_sc_hd__dfrtp_1
xstage3 clk stage2 rstb vss vss vdd vdd stage3 sky130_fd_sc_hd__dfrtp_1
xstage4 clk stage3 rstb vss vss vdd vdd stage4 sky130_fd_sc_hd__dfrtp_1
xstage5 clk stage4 rstb vss vss vdd vdd stage5 sky130_fd_sc_hd__dfrtp_1
xstage6 clk stage5 rstb vss vss vdd vdd stage6 sky130_fd_sc_hd__dfrtp_1
xstage7 clk stage6 rstb vss vss vdd vdd stage7 sky130_fd_sc_hd__dfrtp_1
xstage8 clk stage7 rstb vss vss vdd vdd stage8 sky130_fd_sc_hd__dfrtp_1
xstage9 clk stage8 rstb vss vss vdd vdd stage9 sky130_fd_sc_hd__dfrtp_1
xstage10 clk stage9 rstb vss vss vdd vdd stage10 sky130_fd_sc_hd__dfrtp_1
xstage11 clk stage10 rstb vss vss vdd vdd stage11 sky130_fd_sc_hd__dfrtp_1
xstage12 clk stage11 rstb vss vss vdd vdd stage12 sky130_fd_sc_hd__dfrtp_1
xstage13 clk stage12 rstb vss vss vdd vdd stage13 sky130_fd_sc_hd__dfrtp_1
xstage14 clk stage13 rstb vss vss vdd vdd stage14 sky130_fd_sc_hd__dfrtp_1
* the last stage gives both phases for the driver, and the pin hangs on a buf_1, as for the code
* bits
xstage15 clk stage14 rstb vss vss vdd vdd last lastb sky130_fd_sc_hd__dfrbp_1
xfeedback last stage14 vss vss vdd vdd feedback sky130_fd_sc_hd__xnor2_1
xoutput last vss vss vdd vdd dither sky130_fd_sc_hd__buf_1

* driver as for the code bits, nor2_1 since the dither's pair is an eighth of a unit's
xdriven last ddp vss vss vdd vdd ddn sky130_fd_sc_hd__nor2_1
xdrivep lastb ddn vss vss vdd vdd ddp sky130_fd_sc_hd__nor2_1

* wire loads
cw_clk clk vss 10f
cw_dither dither vss 10f
cw_ddp ddp vss 5f
cw_ddn ddn vss 5f

.ends cestra_dither

DAC switch drivers that broke before they made
==============================================

The switch gates came from the retiming flip-flop through one inverter (dn) and two (dp). When q
fell, dn rose and turned the outn-side switch off one inverter delay before dp fell and turned the
outp-side switch on, so for a moment the unit source had nowhere to go. The DAC switching
testbench (benches/dac_switching.sp) with those drivers at ss, 1.71 V, -40 C, fast mode, printed
overlap_fall_ps = -21 and pc_jump_fall_mv = 280 against overlap_rise_ps = 94 and
pc_jump_rise_mv = 70, so the cascode node jumped four times further on one edge than on the
other.

Each gate is now driven by a nor2_2 whose second input is the partner's gate (dn from q and dp,
dp from the inverted q and dn). A gate can rise, turning its switch off, only after the other
gate is low, on both edges.

The same testbench now prints overlap_rise_ps = 333 and overlap_fall_ps = 324, with the cascode
node jumping 25.5 mV on a rise and 30.5 mV on a fall.

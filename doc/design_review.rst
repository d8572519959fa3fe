Design review
=============

The plan of the stage was reviewed before design work by working concrete cases through it at the
worst corner, with real loads. Each fault below was shown with a failing case, and the plan was
fixed for each without easing a limit. The last column names the run or test that covers the case
now, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A first-order RC lattice is all-pass only from a zero-impedance source into an open
       circuit. Into the virtual ground it is (1 - sRC)/2R, so an unsplit cascade with 2.5x
       impedance steps has an 18.9 ns delay and a gain of 0.73 at 19.53 MHz and leaks 30 to 35%
       with the best continuous trim.
     - The last section is split 1:2:1, so it is all-pass into the virtual ground. All R and C are
       fitted together with ABCD products, including loading, switches and the summing node.
     - The fit script's printed leakage (``make fit``) and the rows leakage_fast_tt and
       leakage_slow_tt.
   * - 2
     - high
     - A 24 pF MIM budget cannot hold the lattice with its slow bank and trim headroom.
     - The budget is at most 80 pF installed, feedback capacitors included.
     - The installed MIM that ``make fit`` prints, entered in the datasheet.
   * - 3
     - high
     - Bank switches at the 0.9 V common mode are nearly off at ss, 1.71 V and -40 C, which costs
       11 to 14 ns of slow-mode delay.
     - Transmission gates of lvt devices with their bodies tied to the capacitor side, sized for
       omega Ron C at most 0.05 at the band edge.
     - ``make bank-switch`` (results in doc/bank_switch.rst) and the row leakage_slow at ss_cold.
   * - 4
     - medium
     - With the flash references at VDD/2, the outer threshold moves to 431 to 459 mV at ff_cold
       and leakage reaches 32 to 56%.
     - One resistor string on each pin, fed at both ends by matched currents, so the thresholds
       follow the pins' own common mode.
     - The comparator bench, fed through the string, and ``make input-cm`` (results in
       doc/input_cm.rst).
   * - 5
     - medium
     - The leakage budget summed its quadrature terms wrongly and used a symmetric resistor drift,
       so ss_hot reaches 31.9% against 30%.
     - A signed budget with one line for each corner and mode, and a trim search that takes the
       worst of -40, 27 and 105 C.
     - doc/budget.rst, and the rows leakage_fast and leakage_slow at ss_hot and ff_cold.
   * - 6
     - medium
     - A model without the flash-to-DAC excess delay misses the transistors' leakage at typical by
       a factor of 3.
     - The model takes the path delay and gain from the trim search's transient and the lattice
       response at the bench's code.
     - The goals model_agreement_fast and model_agreement_slow, once the model is built.
   * - 7
     - medium
     - The comparator rows run in both modes, and a deck that never uses the mode parameter is
       refused.
     - Every deck takes its clock period from the parameter fast.
     - The rows comparator_delay and comparator_offset.
   * - 8
     - medium
     - On a 1 ms ramp the generator regulates before the ramp ends, so a settling time from the
       ramp end is negative or void.
     - settle_us counts from the ramp end to the last exit from a 1% band, floored at 0, and a
       current still outside the band prints the run's length.
     - The row bias_startup at both ramps.
   * - 9
     - medium
     - The delay line's input impedance moves with corner and code, so a source level set once is
       up to 0.31 dB off and the measurement's 0.05 dB check refuses the run.
     - The leakage bench sets the source level for each run from an AC run of the input network
       at the chosen code.
     - The pin-level check inside every leakage run.
   * - 10
     - medium
     - On 2 cores CI took 52 to 62 minutes and a slow-mode leakage run about 10 CPU-minutes.
     - 128 measured clock cycles, offset by bisection within one run, planted circuit faults on AC
       rows.
     - CI's own duration, recorded in the README with the run.

A second reading of the plan and the specification found three more cases. Each held for the plan
as written.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 11
     - high
     - A current-mode bandgap can rest at a small current below PNP turn-on. A settling band
       centred on the run's own final value, or on the operating point, passes such a generator.
     - The start-up circuit releases both the zero state and the state below PNP turn-on, and the
       bias bench centres its 1% band on the design current for the corner (the bandgap voltage
       over a res_high_po dummy measured at the corner's temperature in the same run). A current
       outside the band at the end prints the run's length after the ramp.
     - The row bias_startup at both ramps and every corner.
   * - 12
     - medium
     - The plan does not say where the recombination filters' coefficients come from. Refitted at
       each corner they hide the Rf Cf pole's drift with temperature, which alone limits SNDR to
       about 50 dB when calibrated at 27 C and run at 105 C.
     - The model must hold one coefficient set per process and mode over supply and temperature in
       the SNDR rows.
     - Not built yet: the rule stands in the pending list with the model.
   * - 13
     - high
     - With the supply up and the driver still at 0 V, the summing nodes start near 0 V, the input
       pair is off, and the second stage can hold both outputs low after the driver rises.
     - The common-mode loop controls a folding current that can shut off fully, so it has
       authority with the pair off.
     - The project's rows powerup_residue_path (benches/powerup.sp) and powerup_stage (the whole
       stage with the clock running, benches/powerup_stage.sp), at ss_cold in both modes.

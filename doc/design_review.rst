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

Review of the changed plan
--------------------------

After the first build the plan was changed (a residue-path parent shared by the top cell and the
benches, the common-mode loop's margin by a loop break, the delay line's load rule, the flash's tap
delays and drivers, the amplifier's layout and the CI time), and the change was reviewed in the
same way. Five more cases held for it as written.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - high
     - With the amplifier and its feedback inside one parent, a bench cannot split a net inside
       the instance, and after layout the sense node and the error amplifier's gate extract as
       one net, so neither loop can be broken.
     - The amplifier's outputs (outp, outn) and the feedback side (fbp, fbn) are separate pins of
       cestra_residue, and cestra_ota brings out cm and cmg as two pins. The top cell joins both
       pairs, and the loop bench joins them through its Tian probes.
     - The rows pm_fast, pm_slow, cmfb_pm_fast and cmfb_pm_slow on the extracted amplifier, and
       pm_diff_extracted in signoff/ota.toml.
   * - 15
     - high
     - Rf, Cf and the bank drivers had two homes, so netlisted both ways each side sees 4 kohm and
       2 pF, the gain halves and the leakage bench reads half the leakage.
     - cestra_residue is the only home of Rf, Cf and every mode and trim driver. The top cell
       holds only instances, the clock buffer and wire loads.
     - The leakage rows, which run the top cell.
   * - 16
     - high
     - A settling band centred on the current's own final value passes a generator stuck near
       zero current.
     - The band is centred on the design current at the corner, as the first build already did.
     - The row bias_startup at both ramps and every corner.
   * - 17
     - medium
     - The trim grid placed by arithmetic is off-centre, and the first build's search picked the
       last code at ff_cold.
     - The grid is placed from the continuous codes that the trim search needs at typical, at the
       ss and ff corners and at their crossings with the other passives, with typical on a whole
       code and half a step spare at both ends.
     - ``make trim-grid`` (doc/trim_grid.rst), and the leakage rows at ss_hot and ff_cold.
   * - 18
     - medium
     - A -1 dBFS tone on a 0.95 V common mode reaches 1.173 V at the pins and a full-scale tone
       1.20 V, beyond the 1.15 V that the bank switches were swept to.
     - The sweep covers 0.60 to 1.20 V at ss, 1.71 V and -40 C. The worst unit resistance stays
       at 0.99 V, so the switch sizes hold.
     - ``make bank-switch`` (doc/bank_switch.rst).

Review of the first build
-------------------------

The first build was read as a design review, and each fault below was shown on its netlists by a
run outside CI at the corner named, except the last two, which concern the benches and the
documents. Each was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - medium
     - The loop, hd3 and power-up benches tied the slow bank's gates to the mode pin, so fast mode
       ran with the slow bank on and slow mode without it. With the banks right, pm_diff at
       ff_cold in slow mode moved from 102.4 to 107.2 deg and hd3 at tt from -89.8 to -86.6 dBc.
     - One residue-path parent, cestra_residue, used by the top cell, every residue-path bench and
       the trim search (doc/notes/bench-bank-wiring.rst). The loop and hd3 benches run the two end
       codes, which bound the code that the search picks (doc/notes/departures.rst).
     - The rows pm_*, cmfb_pm_*, hd3_* and powerup_residue_path.
   * - 20
     - high
     - The common-mode margin came from a closed-loop response and was overstated: broken at the
       error amplifier's gate, ff_cold slow gave 47.1 to 47.7 deg against the printed 54.0, and
       43.8 deg with the layout's capacitance on pc and cm.
     - A Tian probe between cm and cmg (doc/notes/cmfb-loop-break.rst). The pc pole was moved far
       above the crossover by an l=0.35 cascoded mirror (doc/notes/cmfb-pc-pole.rst).
     - The rows cmfb_pm_fast, cmfb_pm_slow and cmfb_pm_cm_range on the extracted amplifier, and
       the schematic runs with 100 fF on pc and 20 fF on cm in doc/ota.rst.
   * - 21
     - high
     - The comparator's delay was measured at 0.90 V input common mode only. At 0.85 V, ss_cold
       gave 1.281 ns against the 1.5 ns limit.
     - The comparator was sized for margin over the common-mode range (doc/flash_dac.rst), and the
       input common mode is a parameter of the comparator bench.
     - The rows comparator_delay and comparator_delay_cm_range (0.85 and 0.95 V), and
       leakage_cm_low at ss_cold in both modes.
   * - 22
     - medium
     - The flash taps lagged the pins unequally (1.157 ns outer, 0.424 ns inner at tt), which
       moves the outer thresholds by 22 to 25 mV for a -1 dBFS band-edge tone.
     - The inner taps reach their comparators through more of the string's own resistor, so all
       four delays match over the corners (doc/notes/flash-tap-delays.rst).
     - The comparator bench's dynamic threshold figure and its row.
   * - 23
     - medium
     - The DAC switches broke before they made when a code bit fell, a 273 mV jump at the
       cascode node at ss_cold against 21 to 42 mV when it rose.
     - Each switch gate comes from a nor2 that waits for its partner's gate, so every unit makes
       before it breaks on both edges (doc/notes/dac-driver-overlap.rst).
     - benches/dac_switching.sp at ss_cold (doc/flash_dac.rst).
   * - 24
     - medium
     - The output common mode sat 33 mV below vcm at ff_cold with 0.95 V input common mode, from
       the balance of the error amplifier's tails against the folding currents.
     - The folding sources are wholly set by the loop, and what they must supply and the error
       tails are all nmos mirrors of ibias, balanced at typical (doc/notes/cmfb-balance.rst).
     - The rows output_cm and output_cm_range on the extracted amplifier.
   * - 25
     - medium
     - At ss_hot with 0.95 V input common mode the DAC's cascode had 0.251 V of vds against 0.254 V
       of vdsat, and the bias amplifier's tail was in triode.
     - Both were resized for at least 100 mV of vds - vdsat at ss_hot with 0.85 and 0.95 V.
     - benches/dac_headroom.sp (doc/flash_dac.rst) and the amplifier's headroom check in
       doc/ota.rst.
   * - 26
     - medium
     - The delay line carried delay in two of its four sections, because the fit bounded the load
       ratio hard and fitted C as exp(x).
     - The load rule is a soft penalty, every section carries at least a tenth of the delay, and
       banks that carry nothing are left out (doc/notes/lattice-load-rule.rst).
     - ``make fit`` (doc/lattice.rst) and the leakage rows.
   * - 27
     - medium
     - The slow-mode leakage runs took 17 to 21 minutes each and CI 25 min 53 s, and with the
       amplifier extracted CI took 70 min.
     - The step scales with the clock period, the stage power-up is shorter, and the loop and hd3
       benches run the two end codes instead of repeating the trim search. The trim search starts
       each operating point from the one at its temperature, hd3 settles two periods and measures
       four at 256 points a period, and the comparator bench steps at a 200th and a 100th of a
       period, each checked against the finer run. The benches simulate the amplifier's
       extraction with parallel fingers merged, the residue-path decks use ngspice's KLU solver,
       and the leakage transient settles 8 cycles, checked at ss_cold (doc/notes/bench-run-times.rst).
       CI took 57 min 26 s, then 30 min 15 s, against 25 min, and 35 min 46 s and 34 min 4 s once the model,
       the logic and its flow joined, so the CI time stays pending.
     - CI's own duration, recorded in the README with its run.
   * - 28
     - low
     - The README said that later commits changed only the README, and doc/lattice_fit.png was
       shown on no page.
     - The README's results come from the CI run that it names, and doc/lattice.rst shows the
       figure.
     - The README.

Review of the complete build
----------------------------

The complete build (every transistor row met with the amplifier extracted, SNDR met at typical
only, both agreement goals missed) was read as a design review, with short runs of its own decks
and of the error model on that run's parameter files. The plan was changed for what the reading
found and read once more by one reviewer who had only the specification and the changed plan.
Cases 29 to 38 come from the build and 39 to 43 from the reading of the changed plan. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 29
     - high
     - The recombination fitted at 1.8 V and 27 °C and held reads 32.7 to 37.8 dB at the other
       corners, because a 5-level flash needs the DAC-to-stage-2 response within 0.8 % rms in band
       and the amplifier's closed loop, the Rf Cf pole and the path delay each move more.
     - One calibration set per process corner and mode at 1.8 V and 27 °C, fitted on what the chip
       observes, then a background estimator that correlates the stage-2 codes with a 1/8-unit
       pseudo-random dither and re-solves the stage-2 filter (doc/model.rst).
     - sndr_fast and sndr_slow at every corner; ``make model-calibration`` records frozen and
       converged SNDR (doc/model_calibration.rst).
   * - 30
     - high
     - At ss_hot the closed loop at the band edge was 0.42 of its DC value, and the stage-2 filter
       lifts quantization and noise by its inverse, so even a set refitted there read 53.6 to
       53.8 dB.
     - A faster differential loop: a larger input pair and the Miller capacitance split into
       same-side and cross-coupled parts, so the differential loop sees less of it than the
       common-mode loop (doc/ota.rst).
     - The row band_edge (closed loop over the ideal Rf ∥ Cf at the same corner, at least 0.92)
       and the sndr rows at ss_hot.
   * - 31
     - high
     - At DAC code 4 the residue's output noise was 333 nV/√Hz at 1 MHz against 87 at the middle
       code, from the DAC's reference mirror, whose noise is common to every unit, and the model
       took only the middle code.
     - The mirror's gate is filtered and its devices and the sinks are degenerated
       (doc/flash_dac.rst). The model takes .noise at codes 0, 2 and 4 and applies the
       code-dependent part sample by sample.
     - The model's printed sndr_noise_only_db at every corner; the DAC noise bench
       (benches/dac_noise.sp, no row).
   * - 32
     - medium
     - The path transient was fitted on a grid of T/64 while ngspice steps every 200 ps, so the
       slow-mode DAC delay read 244 ps short.
     - Tone fits over the simulator's own points with trapezoid weights, in the trim search and
       the model bench.
     - The agreement rows (their stand-ins, below) and tests/test_measure.py.
   * - 33
     - medium
     - A one-sample shift of the tone's phase moved the model's 128-period leakage at typical over
       1.56 to 4.27 % against a window of 1.95 to 2.75 %.
     - The agreement rows run the model on the flash decisions of a whole-stage transient of its
       own, and the model's own flash is held separately to its count of differing decisions.
       signoff writes the locked rows' word value into the header as a .param that ngspice
       rejects, so the project's rows run the same bench with the number stage = 1
       (doc/notes/model-decisions-header.rst).
     - model_agreement_stage_fast, model_agreement_stage_slow and model_decision_differences.
   * - 34
     - medium
     - Under mismatch the output common mode spread with a sigma of 21.1 mV (fast) and 15.8 mV
       (slow) while the rows judged only the nominal netlist.
     - A second, undegenerated error pair sees the sense node through a low-pass near 400 kHz and
       shares the loads, which lifts the loop's gain at 10 kHz to at least 39.5 dB without moving
       its crossover, and the pc mirror runs at 1:2.25 (doc/ota.rst,
       doc/notes/cmfb-mismatch-spread.rst). The CI run of c3ee4b0 reads -8.3 to +8.4 mV at 3 sigma.
     - The sampled row output_cm_mismatch in the residue offset bench.
   * - 35
     - medium
     - One clkbuf_4 drives the whole flash, and the path delay moved from 1.206 to 1.738 ns between
       typical and ss_cold while the trim search times it at 27 °C only.
     - The dither register has a clock buffer of its own, so the flash's clock net does not carry
       it. The flash's own clkbuf_4 is not resized yet: the path delay moves by 389 ps (fast) and
       590 ps (slow) between tt and ss_cold in the CI run of c3ee4b0 (signoff/pending,
       flash_clock_buffer).
     - The leakage bench's printed path delay at each corner.
   * - 36
     - low
     - A DAC step whose flip-flop output rises arrived 105 to 207 ps later than one whose output
       falls, and the model used one median delay.
     - The same gate depth on both edges, and rising and falling delays in the model.
     - The DAC switching bench's printed skew and the model's printed rising and falling delays.
   * - 37
     - low
     - The DAC switching bench ends in an ideal summing node, the comparator bench loads dp and dn
       with 20 fF instead of the DAC, and the undrawn leaf blocks carry no wire loads inside.
     - Not done yet (signoff/pending, bench_loads): the benches should instantiate the residue path
       and the DAC as loads, and the delay line's nets and the DAC's cascode nodes should carry
       estimated wire loads.
     - The benches themselves, once changed.
   * - 38
     - low
     - The common-mode loop gain is negative at DC, so the loop is conditionally stable.
     - None needed in the circuit: overload, input common-mode steps, a supply step and a mode
       change all recover.
     - The row cmfb_large_signal at ss_cold in both modes (benches/cm_recovery.sp).
   * - 39
     - high
     - With res and cap high and the resistor 4.7 % up at 105 °C the passive Rf Cf pole falls to
       about 15 MHz, so a floor on the closed loop against its DC value cannot be met at ss_hot
       even by an ideal amplifier.
     - The amplifier is held against the ideal Rf ∥ Cf at the same corner, and each corner's own
       pole enters the SNDR stack. Cf is not stepped with the trim code (doc/ota.rst).
     - The row band_edge; sndr rows at ss_hot.
   * - 40
     - medium
     - The plan's SNDR terms summed as powers gave 55.05 dB at typical and 54.6 dB with the pole at
       15 MHz, short of the 55 dB budget.
     - Thermal noise at least 62 dB, calibration residual and DAC unit errors at least 68 dB each.
     - sndr rows; the model's printed terms.
   * - 41
     - high
     - A set refitted at the operating point judges SNDR at zero drift, and the chip has no tone
       source for a calibration in the field.
     - As case 29.
     - As case 29.
   * - 42
     - medium
     - One flipped decision moves the typical leakage by 1.7 points against a window of about one
       point.
     - As case 33.
     - As case 33.
   * - 43
     - medium
     - Ten leakage runs of up to 12 minutes, eight model runs of up to 8.7 minutes and the rest do
       not pack into 8 cores within 30 minutes.
     - Model runs of 2 to 6 CPU-minutes on the model's own flash, and path transients without the
       dither register. CI on c3ee4b0 still took 34 min 28 s, because the whole-stage transients
       carry the register (signoff/pending, ci_time).
     - CI's own duration, recorded in the README with its run.
   * - 44
     - medium
     - Documents gave a typical leakage from the kit cells' plain netlists as the part's, and a 20 MHz
       tone the bench does not use.
     - Sources name the netlists; the tone is 25/128 of the clock.
     - README; datasheet.

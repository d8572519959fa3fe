Cestra stage 1 datasheet
========================

Cestra is the first stage of a continuous-time pipeline ADC in SKY130. A four-section RC
lattice all-pass delay line carries the resistive input to the summing nodes of a
transimpedance residue amplifier, while a 5-level flash and a current-steering NRZ DAC
subtract its coarse estimate one and a half clock periods later. The amplifier delivers the
residue to stage 2 with a gain of 2.

This page is written by tools/datasheet.py from the figures of the CI run of d23358d. Edit the script,
not the page. A figure's source says whether it comes from transistors with every block as a
schematic, from transistors with the residue amplifier extracted from its drawn layout and
the other blocks as schematics, from the error model, or from the logic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input
     - Analog input, 1 Vppd full scale, common mode 0.90 V ± 50 mV from the driver
   * - voutp, voutn
     - output
     - Amplified residue, 1 Vppd full scale for stage 2, common mode vdd/2
   * - clk
     - input
     - Clock, 100 MHz in fast mode and 50 MHz in slow mode, rail to rail
   * - fast
     - input
     - Mode, high for fast mode (20 MHz band), low for slow mode (10 MHz band)
   * - trim[2:0]
     - input
     - Delay-line capacitor trim code, one code per process corner
   * - d[3:0]
     - output
     - Retimed thermometer code of the flash, for the digital recombination
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 105 °C
   * - Input common mode
     - 0.85 to 0.95 V (0.90 V nominal)
   * - Input full scale
     - 1 V peak-to-peak differential, through 50 Ω a side
   * - Interstage gain
     - 2, into stage 2 at 1 Vppd full scale with 1 pF a side
   * - Clock and band
     - 100 MHz and 20 MHz (fast mode), 50 MHz and 10 MHz (slow mode)

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 44

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 °C
     - high
   * - ss_hot
     - ss
     - 1.71 V
     - 105 °C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - -40 °C
     - low

Specification
-------------

Each cell lists the figures at that corner, by mode and input common mode where the row
has them. An empty cell was not run there. Rows of the project's own are marked (own).

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 12 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - Residue leakage, fast mode, -1 dBFS 20 MHz tone, after trim (% of stage-2 full scale) [leakage_fast]
     - ≤ 30 %
     - fast: 2.313
     - fast: 7.921
     - fast: 2.851
     - fast: 8.28
     - transistors, amplifier extracted
   * - Residue leakage, slow mode, -1 dBFS 10 MHz tone, after trim (% of stage-2 full scale) [leakage_slow]
     - ≤ 30 %
     - slow: 6.172
     - slow: 8.473
     - slow: 2.287
     - slow: 12.25
     - transistors, amplifier extracted
   * - Residue leakage at typical, fast mode (% of stage-2 full scale) [leakage_fast_tt]
     - ≤ 30 %
     - fast: 2.313
     -  
     -  
     -  
     - transistors, amplifier extracted
   * - Residue leakage at typical, slow mode (% of stage-2 full scale) [leakage_slow_tt]
     - ≤ 30 %
     - slow: 6.172
     -  
     -  
     -  
     - transistors, amplifier extracted
   * - Residue leakage, fast mode, stretch goal (% of stage-2 full scale) [leakage_fast_stretch]
     - ≤ 20 % (stretch)
     - fast: 2.313
     - fast: 7.921
     - fast: 2.851
     - fast: 8.28
     - transistors, amplifier extracted
   * - Differential-loop phase margin with feedback and DAC load, fast mode [pm_fast]
     - ≥ 55 deg
     - fast: 74.84
     - fast: 84.75
     - fast: 69.9
     - fast: 79.95
     - transistors, amplifier extracted
   * - Differential-loop phase margin with feedback and DAC load, slow mode [pm_slow]
     - ≥ 55 deg
     - slow: 76.25
     - slow: 86.57
     - slow: 70.47
     - slow: 82.61
     - transistors, amplifier extracted
   * - Common-mode feedback loop phase margin, fast mode [cmfb_pm_fast]
     - ≥ 45 deg
     - fast: 74.54
     - fast: 79.67
     - fast: 75.63
     - fast: 73.14
     - transistors, amplifier extracted
   * - Common-mode feedback loop phase margin, slow mode [cmfb_pm_slow]
     - ≥ 45 deg
     - slow: 63.74
     - slow: 68.98
     - slow: 64.36
     - slow: 62.88
     - transistors, amplifier extracted
   * - HD3 at 0.8 Vppd differential output, 10 MHz, DAC held, fast mode [hd3_fast]
     - ≤ -50 dBc
     - fast: -84.93
     - fast: -80.18
     - fast: -79.19
     - fast: -86.04
     - transistors, amplifier extracted
   * - HD3 at 0.8 Vppd differential output, 5 MHz, DAC held, slow mode [hd3_slow]
     - ≤ -50 dBc
     - slow: -77.52
     - slow: -75.1
     - slow: -73.88
     - slow: -79.94
     - transistors, amplifier extracted
   * - Comparator decision delay at 10 mV overdrive, worst threshold and sign [comparator_delay]
     - ≤ 1.5 ns
     - slow: 0.3437; fast: 0.3472
     - slow: 0.5119; fast: 0.5191
     - slow: 0.4225; fast: 0.4437
     - slow: 0.2548; fast: 0.2711
     - transistors, schematic
   * - Comparator offset sigma before any trim, fixed-seed mismatch samples [comparator_offset]
     - ≤ 8 mV
     - slow sigma of 40 samples: 4.51; fast sigma of 40 samples: 4.507
     -  
     -  
     -  
     - transistors, schematic
   * - Supply power, fast mode, typical corner [power_fast]
     - ≤ 12 mW
     - fast: 4.115
     -  
     -  
     -  
     - transistors, amplifier extracted
   * - Supply power, slow mode, typical corner, stretch goal [power_slow]
     - ≤ 6 mW (stretch)
     - slow: 2.421
     -  
     -  
     -  
     - transistors, amplifier extracted
   * - Bias start-up: settling after the supply ramp ends, 1 us and 1 ms ramps [bias_startup]
     - ≤ 10 us
     - ramp=1u: 0.4825; ramp=1m: 0
     - ramp=1u: 0.7387; ramp=1m: 0
     - ramp=1u: 0.8983; ramp=1m: 0
     - ramp=1u: 0.5948; ramp=1m: 0
     - transistors, schematic
   * - Phase margin of the bias generator's amplifier loop [bias_pm]
     - ≥ 45 deg
     - ramp=1u: 66.76
     - ramp=1u: 62.11
     - ramp=1u: 69.91
     - ramp=1u: 63.82
     - transistors, schematic
   * - SNDR in band, -1 dBFS 20 MHz tone, 5 ps rms DAC clock jitter, from the model [sndr_fast]
     - ≥ 54 dB
     - fast: 55.49
     - fast: 37.21
     - fast: 32.87
     - fast: 36.81
     - model
   * - SNDR in band, -1 dBFS 10 MHz tone, 5 ps rms DAC clock jitter, from the model [sndr_slow]
     - ≥ 54 dB
     - slow: 56.3
     - slow: 36.56
     - slow: 32.72
     - slow: 37.8
     - model
   * - Residue leakage from the model at typical, fast mode, for the agreement goal [model_leakage_fast]
     - no limit (stretch)
     - fast: 1.785
     -  
     -  
     -  
     - model
   * - Residue leakage from the model at typical, slow mode, for the agreement goal [model_leakage_slow]
     - no limit (stretch)
     - slow: 3.878
     -  
     -  
     -  
     - model
   * - Mismatches of the logic against its reference model [logic_failures]
     - ≤ 0
     - 0
     -  
     -  
     -  
     - RTL in Icarus
   * - Unknown output bits after reset in Icarus [logic_unknowns]
     - ≤ 0
     - 0
     -  
     -  
     -  
     - RTL in Icarus
   * - Worst setup slack of the routed logic, slow and fast corners, 5% derate [flow_setup]
     - ≥ 0 ns
     - 6.056
     -  
     -  
     -  
     - routed logic, OpenROAD
   * - Worst hold slack of the routed logic, slow and fast corners, 5% derate [flow_hold]
     - ≥ 0 ns
     - 0.1063
     -  
     -  
     -  
     - routed logic, OpenROAD
   * - Routing DRC violations of the logic after detailed routing [flow_violations]
     - ≤ 0
     - 0
     -  
     -  
     -  
     - routed logic, OpenROAD
   * - Residue leakage with the input common mode at 0.85 V (% of stage-2 full scale) [leakage_cm_low] (own)
     - ≤ 30 %
     -  
     - slow 0.85 V: 8.266; fast 0.85 V: 6.46
     -  
     -  
     - transistors, amplifier extracted
   * - Residue path recovers when the input driver rises after the supply (1 recovered, 0 stuck) [powerup_residue_path] (own)
     - ≥ 1
     -  
     - slow: 1; fast: 1
     -  
     -  
     - transistors, amplifier extracted
   * - Whole stage, clock running, recovers when the input driver rises after the supply (1 recovered, 0 stuck) [powerup_stage] (own)
     - ≥ 1
     -  
     - slow: 1; fast: 1
     -  
     -  
     - transistors, amplifier extracted
   * - Residue output offset, DAC held, 3 sigma of fixed-seed mismatch samples (the project's own) [residue_offset] (own)
     - ≥ -35 mV, ≤ 35 mV
     - slow 3sigma of 20 samples: -22.28 and 19.92; fast 3sigma of 20 samples: -20.9 and 18.91
     -  
     -  
     -  
     - transistors, amplifier extracted
   * - Differential-loop phase margin with the input common mode at 0.85 and 0.95 V [pm_cm_range] (own)
     - ≥ 55 deg
     - slow 0.85 V: 76.03; fast 0.85 V: 74.64; slow 0.95 V: 76.46; fast 0.95 V: 75.03
     - slow 0.85 V: 86.22; fast 0.85 V: 84.4; slow 0.95 V: 86.88; fast 0.95 V: 85.11
     - slow 0.85 V: 70.27; fast 0.85 V: 69.71; slow 0.95 V: 70.66; fast 0.95 V: 70.08
     - slow 0.85 V: 82.37; fast 0.85 V: 79.71; slow 0.95 V: 82.84; fast 0.95 V: 80.13
     - transistors, amplifier extracted
   * - Common-mode loop phase margin with the input common mode at 0.85 and 0.95 V [cmfb_pm_cm_range] (own)
     - ≥ 45 deg
     - slow 0.85 V: 63.56; fast 0.85 V: 74.36; slow 0.95 V: 63.9; fast 0.95 V: 74.68
     - slow 0.85 V: 68.71; fast 0.85 V: 79.36; slow 0.95 V: 69.18; fast 0.95 V: 79.83
     - slow 0.85 V: 64.16; fast 0.85 V: 75.43; slow 0.95 V: 64.54; fast 0.95 V: 75.78
     - slow 0.85 V: 62.71; fast 0.85 V: 73; slow 0.95 V: 63.03; fast 0.95 V: 73.27
     - transistors, amplifier extracted
   * - Output common mode less vcm, worse of the end trim codes (the architecture's 15 mV) [output_cm] (own)
     - ≥ -15 mV, ≤ 15 mV
     - slow: -7.839; fast: -9.302
     - slow: -1.428; fast: 1.57
     - slow: -8.549; fast: -8.656
     - slow: -7.752; fast: -10.64
     - transistors, amplifier extracted
   * - Output common mode less vcm with the input common mode at 0.85 and 0.95 V [output_cm_range] (own)
     - ≥ -15 mV, ≤ 15 mV
     - slow 0.85 V: -9.136; fast 0.85 V: -11.6; slow 0.95 V: -6.611; fast 0.95 V: -7.212
     - slow 0.85 V: -3.086; fast 0.85 V: -1.496; slow 0.95 V: 0.08766; fast 0.95 V: 4.193
     - slow 0.85 V: -9.769; fast 0.85 V: -10.87; slow 0.95 V: -7.399; fast 0.95 V: -6.666
     - slow 0.85 V: -9.143; fast 0.85 V: -13.04; slow 0.95 V: -6.426; fast 0.95 V: -8.433
     - transistors, amplifier extracted
   * - HD3 at 0.8 Vppd with the input common mode at 0.85 and 0.95 V [hd3_cm_range] (own)
     - ≤ -50 dBc
     -  
     - slow 0.85 V: -73.2; fast 0.85 V: -78.93; slow 0.95 V: -73.25; fast 0.95 V: -79.99
     -  
     -  
     - transistors, amplifier extracted
   * - Peak of the differential residue with its offset, -1 dBFS band-edge tone (% of stage-2 full scale) [residue_peak] (own)
     - ≤ 85 %
     - slow: 60.22; fast: 53.08
     - slow: 49.82; fast: 56.23
     - slow: 52.29; fast: 48.46
     - slow: 68.37; fast: 55.73
     - transistors, amplifier extracted
   * - Comparator decision delay at 10 mV overdrive with the input common mode at 0.85 and 0.95 V [comparator_delay_cm_range] (own)
     - ≤ 1.5 ns
     - slow 0.85 V: 0.3761; fast 0.85 V: 0.3953; slow 0.95 V: 0.2959; fast 0.95 V: 0.3265
     - slow 0.85 V: 0.6076; fast 0.85 V: 0.6011; slow 0.95 V: 0.4193; fast 0.95 V: 0.4652
     - slow 0.85 V: 0.4766; fast 0.85 V: 0.4848; slow 0.95 V: 0.4028; fast 0.95 V: 0.4216
     - slow 0.85 V: 0.3194; fast 0.85 V: 0.3146; slow 0.95 V: 0.2261; fast 0.95 V: 0.2465
     - transistors, schematic
   * - Static flash threshold error, worst threshold (the architecture's 10 mV) [flash_threshold] (own)
     - ≤ 10 mV
     - slow: 0.2845; fast: 0.2845
     - slow: 0.6128; fast: 0.6128
     - slow: 3.298; fast: 3.298
     - slow: 4.708; fast: 4.708
     - transistors, schematic
   * - Flash threshold error with a -1 dBFS band-edge sine, after the delay common to all four [flash_threshold_dynamic] (own)
     - ≤ 10 mV
     - slow: 0.8415; fast: 3.867
     - slow: 1.121; fast: 4.529
     - slow: 4.676; fast: 9.27
     - slow: 5.856; fast: 4.893
     - transistors, schematic
   * - Dynamic flash threshold error with the input common mode at 0.85 and 0.95 V [flash_threshold_cm_range] (own)
     - ≤ 10 mV
     - slow 0.85 V: 1.021; fast 0.85 V: 4.188; slow 0.95 V: 0.6877; fast 0.95 V: 3.544
     - slow 0.85 V: 1.432; fast 0.85 V: 4.927; slow 0.95 V: 0.614; fast 0.95 V: 4.122
     - slow 0.85 V: 4.864; fast 0.85 V: 9.511; slow 0.95 V: 4.52; fast 0.95 V: 9.123
     - slow 0.85 V: 6.175; fast 0.85 V: 5.723; slow 0.95 V: 5.503; fast 0.95 V: 4.014
     - transistors, schematic
   * - Net DC current into a pin from its string (the architecture's 0.5 uA) [flash_pin_current] (own)
     - ≤ 0.5 uA
     - slow: 0.1134; fast: 0.1134
     - slow: 0.1564; fast: 0.1564
     - slow: 0.09115; fast: 0.09115
     - slow: 0.1703; fast: 0.1703
     - transistors, schematic
   * - Overlap of a DAC cell's two switches when its code bit falls (positive makes before it breaks) [dac_make_before_break] (own)
     - ≥ 0 ps
     - fast: 237
     - fast: 323.6
     - fast: 311.6
     - fast: 194.7
     - transistors, schematic
   * - Overlap of a DAC cell's two switches when its code bit rises [dac_make_before_break_rise] (own)
     - ≥ 0 ps
     - fast: 243.5
     - fast: 332.9
     - fast: 319.8
     - fast: 200.3
     - transistors, schematic
   * - Least vds - vdsat of the DAC's and the bias amplifier's saturated devices [dac_headroom] (own)
     - ≥ 100 mV
     - 0.85 V: 183.2; 0.95 V: 180.9
     - 0.85 V: 198.9; 0.95 V: 197.1
     - 0.85 V: 163.2; 0.95 V: 163.2
     - 0.85 V: 196.3; 0.95 V: 194
     - transistors, schematic
   * - Net common-mode current of the DAC into sp at the middle code (the architecture's 2 uA) [dac_common_current_p] (own)
     - ≥ -2 uA, ≤ 2 uA
     - 0.85 V: 0.1584; 0.95 V: 0.1464
     - 0.85 V: -0.7117; 0.95 V: -0.7199
     - 0.85 V: 0.2824; 0.95 V: 0.2694
     - 0.85 V: 0.137; 0.95 V: 0.1247
     - transistors, schematic
   * - Net common-mode current of the DAC into sn at the middle code [dac_common_current_n] (own)
     - ≥ -2 uA, ≤ 2 uA
     - 0.85 V: 0.1584; 0.95 V: 0.1464
     - 0.85 V: -0.7117; 0.95 V: -0.7199
     - 0.85 V: 0.2824; 0.95 V: 0.2694
     - 0.85 V: 0.137; 0.95 V: 0.1247
     - transistors, schematic
   * - DAC unit 0 current against the units' mean, sigma (the architecture's 0.3 %) [dac_unit0] (own)
     - ≤ 0.3 %
     - sigma of 30 samples: 0.2476
     -  
     -  
     -  
     - transistors, schematic
   * - DAC unit 1 current against the units' mean, sigma (the architecture's 0.3 %) [dac_unit1] (own)
     - ≤ 0.3 %
     - sigma of 30 samples: 0.2223
     -  
     -  
     -  
     - transistors, schematic
   * - DAC unit 2 current against the units' mean, sigma (the architecture's 0.3 %) [dac_unit2] (own)
     - ≤ 0.3 %
     - sigma of 30 samples: 0.2907
     -  
     -  
     -  
     - transistors, schematic
   * - DAC unit 3 current against the units' mean, sigma (the architecture's 0.3 %) [dac_unit3] (own)
     - ≤ 0.3 %
     - sigma of 30 samples: 0.2689
     -  
     -  
     -  
     - transistors, schematic
   * - Flash threshold 0 from its string and mirrors after the common scale, sigma (a quarter of the comparator's 8 mV) [flash_threshold0] (own)
     - ≤ 2 mV
     - sigma of 30 samples: 0.6333
     -  
     -  
     -  
     - transistors, schematic
   * - Flash threshold 1 from its string and mirrors after the common scale, sigma (a quarter of the comparator's 8 mV) [flash_threshold1] (own)
     - ≤ 2 mV
     - sigma of 30 samples: 0.3482
     -  
     -  
     -  
     - transistors, schematic
   * - Flash threshold 2 from its string and mirrors after the common scale, sigma (a quarter of the comparator's 8 mV) [flash_threshold2] (own)
     - ≤ 2 mV
     - sigma of 30 samples: 0.3064
     -  
     -  
     -  
     - transistors, schematic
   * - Flash threshold 3 from its string and mirrors after the common scale, sigma (a quarter of the comparator's 8 mV) [flash_threshold3] (own)
     - ≤ 2 mV
     - sigma of 30 samples: 0.6438
     -  
     -  
     -  
     - transistors, schematic
   * - Common scale of the flash thresholds, sigma, so that 3 sigma stays within the architecture's 3 % DAC full-scale term [flash_scale] (own)
     - ≤ 1 %
     - sigma of 30 samples: 0.7855
     -  
     -  
     -  
     - transistors, schematic
   * - Differential-loop phase margin with the feedback and DAC load, amplifier drawn and extracted [pm_diff_extracted]
     - ≥ 55 deg
     - slow: 76.25; fast: 74.84
     - slow: 86.57; fast: 84.75
     - slow: 70.47; fast: 69.9
     - slow: 82.61; fast: 79.95
     - transistors, amplifier extracted

Goals
-----

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Goal
     - Formula
     - Bounds
   * - model_agreement_fast
     - spec.model_leakage_fast / spec.leakage_fast_tt
     - 0.8414 to 1.1885
   * - model_agreement_slow
     - spec.model_leakage_slow / spec.leakage_slow_tt
     - 0.8414 to 1.1885

Pending
-------

Items not built or not met, as signoff/pending lists them when the page is written.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - cestra:spec:sndr_fast
     - met at tt (55.49 dB), but 37.21 dB at ss_cold, 32.87 dB at ss_hot and 36.82 dB at ff_cold (CI run of e11afde) with the recombination fitted at 1.8 V and 27 C and held; refitted at ss_cold it reads 55.29 dB, and the residue path's closed-loop response moves +7.7 % and +8.2 deg at the band edge between the two points (doc/model.rst); one recorded attempt
   * - cestra:spec:sndr_slow
     - met at tt (56.30 dB), but 36.56 dB at ss_cold, 32.72 dB at ss_hot and 37.80 dB at ff_cold (CI run of e11afde) with the recombination held from 1.8 V and 27 C; refitted at ss_cold it reads 55.45 dB (doc/model.rst); one recorded attempt
   * - cestra:goals:model_agreement_fast/min
     - model over transistors 0.772 (1.785 % against 2.313 % at tt), below 0.8414; three recorded attempts in doc/notes/model-leakage-agreement.rst; a few flash decisions near a threshold differ between the block runs and the stage
   * - cestra:goals:model_agreement_slow/min
     - model over transistors 0.628 (3.878 % against 6.172 % at tt), below 0.8414; three recorded attempts in doc/notes/model-leakage-agreement.rst
   * - dac_full_scale_mismatch
     - the DAC full scale varies by 1.47 % sigma over 60 fixed seeds at tt (operating-point decks outside signoff), so 3 sigma (4.4 %) exceeds the architecture's 3 % full-scale term; the DAC's own reference mirror (xnref, xncopy1, 4/2) sets it, and 12/6 devices gave 0.79 % at 0.8 % less full scale and 113 mV of headroom; no row yet
   * - ci_time
     - CI took 35 min 46 s on the 8-core machine (clean clone of e11afde, with the model, the logic and its flow) against the plan's 25 minutes and the specification's aim of 30, after three recorded rounds of changes and a fourth on the trim search's path transient (doc/notes/bench-run-times.rst, doc/notes/path-short-transient.rst); the leakage runs, the model's two 136-period path transients a run, and the late start of the two leakage runs at 0.85 V set it
   * - cmfb_conditional_stability
     - the common-mode loop gain is -48.6 at DC (tt, fast, code 0), because the input pair's tail closes a local positive common-mode loop through Rf; stable while dc_cm_db stays above 0 dB (29.8 dB least in the CI run of 6a22dcb), no row holds it yet (doc/notes/cmfb-conditional-stability.rst)
   * - path_short_transient
     - the short path transient (cestra/path.py) decides one or two samples within 0.7 mV of a threshold wrongly at tt and ff_cold in fast mode and at ss_cold in slow mode, so its tone gain is 36 to 68 ps and 0.4 to 0.7 % off the path transient's against 15 ps and 0.25 %, and it takes 5 to 21 min against 2.5, so the trim search still runs path_transient (doc/notes/path-short-transient.rst)
   * - path_transient_fit
     - the trim search's path transient resamples the DAC current uniformly before its tone fit, and the current's ringing after each step biases the fitted delay by -244 ps at tt, -280 ps at ss_cold and +141 ps at ff_cold in slow mode against a fit over the simulator's own points (11 to 41 ps in fast mode); the trim codes at the ten CI points stay the same and the ideal codes move by up to 0.09 (doc/notes/path-short-transient.rst); not changed, since the delay line's fit and trim grid were placed with it

Plots
-----

.. figure:: datasheet_residue.png

   Pins and residue at tt in fast mode over two tone periods, leakage run of the CI run of d23358d, amplifier extracted.

.. figure:: datasheet_loops.png

   Differential and common-mode loop gains by Tian probes at tt in fast mode, trim code 0, loop run of the CI run of d23358d, amplifier extracted.

.. figure:: model_sndr_level.png

   SNDR against input level, from the error model (make model-sweeps).

.. figure:: model_leakage_tone.png

   Leakage against tone frequency, from the error model (make model-sweeps).

.. figure:: ota_layout.png

   Layout of the residue amplifier (make layout-picture).

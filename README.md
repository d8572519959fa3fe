# Cestra

Cestra is the first stage of a continuous-time pipeline ADC for the receive path of a wireline PHY,
in SKY130 at 1.71 to 1.89 V and -40 to 105 °C. The input is resistive and is never sampled. A
four-section RC lattice all-pass delay line carries the input to the summing nodes of a
transimpedance residue amplifier, while a 5-level flash and a current-steering NRZ DAC subtract its
coarse estimate one and a half clock periods later. The amplifier turns the difference into the
residue for stage 2 with a gain of 2. The stage clocks at 100 MHz for a 20 MHz band (fast mode) or
at 50 MHz for a 10 MHz band (slow mode), and a 3-bit trim code steps the lattice capacitors to absorb
the kit's RC spread.

A dither cell of an eighth of a DAC unit, steered by a 15-stage linear-feedback shift register of kit
cells (x^15 + x^14 + 1, cestra/dither.py), lets the digital back end track the DAC path's response
in operation after a foreground calibration at 1.8 V and 27 °C.

```
                  +-------------------------------- cestra_residue ---------------------------------+
                  | +--------------------------------+                                              |
 vinp, vinn --+---->| cestra_lattice                 |-- sp, sn --+--> cestra_ota + CMFB --> outp,  |--> voutp, voutn
              |   | | 4 RC lattice sections, 1:2:1   |            |     (drawn)   cm | cmg    outn   |    (1 pF each)
              |   | | last section, mode + trim banks|            |                                 |
              |   | +--------------------------------+            +--- Rf || Cf (fast: 1 pF, slow: 2 pF)
              |   | mode and trim drivers                         |       fbp, fbn                  |
              |   |                                  +----------+ |                                 |
              |   +----------------------------------| cestra_  |-+---------------------------------+
              |                                      | dac      |<-- ddp, ddn (dither cell, 1/8 unit)
              |   +-----------------------+          +----------+
              +-->| cestra_flash          |-- dp, dn --^    ^
   clk ---+------>| strings on the pins,  |                 |
          |       | 4 StrongARM, 4 dfxbp  |--> d[3:0], the retimed thermometer code
          |       +-----------------------+                 |
          |       +-----------------------+                 |
          +------>| cestra_dither, own    |-----------------+--> dither, the register's last stage
   rstb --------->| clock buffer          |
                  +-----------------------+
   fast, trim[2:0] --> cestra_residue            cestra_bias --> every block
```

The top cell joins the amplifier's outputs to the feedback side and the common-mode sense node cm
to the error amplifier's gate cmg. Both pairs are pins of cestra_residue, so the loop bench can
break either loop inside with a Tian probe, also after the amplifier is extracted.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | Analog input, 1 Vppd full scale, common mode 0.90 V ± 50 mV |
| voutp, voutn | output | Amplified residue for stage 2, 1 Vppd full scale |
| clk | input | 100 MHz in fast mode, 50 MHz in slow mode |
| rstb | input | Active-low reset of the dither register, which restarts at its seed 0 |
| fast | input | High for fast mode (20 MHz band), low for slow mode (10 MHz band) |
| trim[2:0] | input | Delay-line capacitor trim code, static |
| d[3:0] | output | Retimed thermometer code of the flash |
| dither | output | The dither bit that steers the dither cell in the same clock period |
| vdd, vss | supply | 1.71 to 1.89 V |

## Results

Every figure below comes from one CI run, `bash .ci/run` with an empty HOME in a clean clone of
commit c3ee4b0 on the 8-core machine, with shared/ beside it and no other simulation on the
machine. That run ended SIGNOFF FAIL on signoff/cestra.toml for one reason only: the pending list
still held sndr_fast and sndr_slow, which the run met at every corner, and signoff refuses a
pending row under which nothing fails. The next commit, 1252ee9, removed those two rows and
changed nothing else that a bench reads. CI on 1252ee9, run the same way, exited 0 in 32 min 14 s
with every figure in values.csv equal to those below, SIGNOFF OPEN on signoff/cestra.toml (every
failure in signoff/pending) and SIGNOFF PASS on signoff/ota.toml. Every bench that contains the
residue amplifier (leakage, loop, hd3, power-up, common-mode recovery, residue offset, model)
simulated its netlist extracted by Magic from the drawn layout, with parallel fingers merged
(doc/ota_layout.rst), and the other blocks as schematics. signoff labels such rows "met on the
schematic", because not every cell in them is drawn. The comparator, offset, bias, flash and DAC
benches contain no amplifier and ran on schematics. In every bench the kit's standard cells (the
flash's clock buffer, the retiming flip-flops, the DAC drivers and the dither register) ran from
the kit's SPICE netlists, which carry no junction areas and no layout parasitics. Worst means the
worst of tt (1.8 V, 27 °C), ss_cold (1.71 V, -40 °C), ss_hot (1.71 V, 105 °C) and ff_cold
(1.89 V, -40 °C), with the corner named. doc/datasheet.rst lists every row at every corner, generated from a later CI run of
cc02784, which changed documents only, run the same way on an 8-core machine on which the same
model decks took 1.5 to 2.3 times their earlier CPU time. It exited 0 in 57 min 16 s, SIGNOFF
OPEN on signoff/cestra.toml and SIGNOFF PASS on signoff/ota.toml, with every figure equal to the
earlier run's at the datasheet's four digits except two model SNDR figures outside the table
below: sndr_fast at ff_cold 55.82 dB (55.83 before) and sndr_slow at ss_cold 56.19 dB (56.06).

| Row | Limit | Fast mode | Slow mode | Source |
|---|---|---|---|---|
| Residue leakage at typical, -1 dBFS tone at 25/128 of the clock (19.53 MHz fast, 9.77 MHz slow), after trim | ≤ 30 % | 0.56 % (code 3; holds for the kit cells' plain netlists only, and lies within the step of one decision near a threshold) | 6.48 % (code 3) | extracted amplifier, leakage bench |
| Residue leakage, worst corner | ≤ 30 % | 5.96 % (ff_cold) | 11.47 % (ff_cold) | extracted amplifier, leakage bench |
| Residue leakage, stretch | ≤ 20 % | 5.96 % | | extracted amplifier, leakage bench |
| Residue leakage at 0.85 V input common mode, ss_cold (own row) | ≤ 30 % | 5.46 % | 8.48 % | extracted amplifier, leakage bench |
| Residue peak with offset and dither, worst corner (own row) | ≤ 85 % | 63.96 % (ff_cold) | 73.23 % (ff_cold) | extracted amplifier, leakage bench |
| Power at typical | ≤ 12 mW (fast), stretch ≤ 6 mW (slow) | 5.26 mW | 3.00 mW | extracted amplifier, leakage bench |
| Differential-loop phase margin, worst corner and end code | ≥ 55° | 75.6° (ss_hot) | 75.3° (ss_hot) | extracted amplifier, loop bench |
| Common-mode loop phase margin, worst corner and end code | ≥ 45° | 83.1° (ff_cold) | 75.9° (ff_cold) | extracted amplifier, loop bench |
| Both margins at 0.85 and 0.95 V input common mode (own rows) | ≥ 55°, ≥ 45° | | 75.3° and 75.8°, worst of both modes | extracted amplifier, loop bench |
| Closed loop at the band edge over the ideal Rf ∥ Cf (own row) | ≥ 0.92 | 1.006 (ss_hot) | 0.996 (ss_hot) | extracted amplifier, loop bench |
| Common-mode loop gain at 10 kHz (own row) | ≥ 36 dB | | 39.5 dB (ss_cold, 0.85 V, fast) worst of both modes | extracted amplifier, loop bench |
| Output common mode less vcm, nominal, 0.85 to 0.95 V (own rows) | within ±15 mV | | -1.8 to +1.7 mV, both modes | extracted amplifier, loop bench |
| Output common mode less vcm, 3 sigma of 20 fixed-seed samples at tt (own row) | within ±15 mV | -7.7 to +7.9 mV | -8.3 to +8.4 mV | extracted amplifier, residue offset bench |
| Residue output offset, 3 sigma of 20 fixed-seed samples at tt (own row) | within ±35 mV | -12.5 to +11.1 mV | -13.5 to +11.8 mV | extracted amplifier, residue offset bench |
| Common-mode recovery from overload, input common-mode steps, supply step and mode change, ss_cold (own row) | recovers | recovers | recovers | extracted amplifier, common-mode recovery bench |
| HD3 at 0.8 Vppd, DAC held, worst corner and end code | ≤ -50 dBc | -74.1 dBc (ss_hot, 10 MHz) | -67.6 dBc (ss_hot, 5 MHz) | extracted amplifier, hd3 bench |
| HD3 at 0.85 and 0.95 V, ss_cold (own row) | ≤ -50 dBc | | -67.1 dBc (0.85 V, slow) worst of both modes | extracted amplifier, hd3 bench |
| Comparator decision delay at 10 mV overdrive, worst corner | ≤ 1.5 ns | 0.52 ns (ss_cold) | 0.51 ns (ss_cold) | schematic, comparator bench |
| The same at 0.85 and 0.95 V (own row) | ≤ 1.5 ns | | 0.61 ns (ss_cold, 0.85 V, slow) worst of both modes | schematic, comparator bench |
| Flash threshold error, static and with a band-edge sine, worst (own rows) | ≤ 10 mV | 9.51 mV (dynamic, ss_hot, 0.85 V) | 5.86 mV (dynamic, ff_cold) | schematic, comparator bench |
| Comparator offset sigma, 40 fixed-seed samples at tt | ≤ 8 mV | 4.51 mV | 4.51 mV | schematic, offset bench |
| DAC unit current against the mean, sigma, 30 samples at tt (own rows) | ≤ 0.3 % | 0.271 % worst | | schematic, DAC mismatch bench |
| DAC full scale over its reference input, sigma, 30 samples at tt (own row) | ≤ 1 % | 0.475 % | | schematic, DAC mismatch bench |
| DAC step skew, rising less falling code bit, every corner (own rows) | within ±30 ps | -3.0 to +5.9 ps | | schematic, DAC switching bench |
| DAC and bias amplifier vds - vdsat at 0.85 and 0.95 V (own row) | ≥ 100 mV | 128.3 mV (ss_cold) | | schematic, DAC headroom bench |
| Bias start-up after 1 µs and 1 ms ramps, worst corner | ≤ 10 µs | 0.90 µs (ss_hot, 1 µs ramp) | | schematic, bias bench |
| Bias amplifier loop phase margin, worst corner | ≥ 45° | 62.1° (ss_cold) | | schematic, bias bench |
| Power-up with the driver rising after the supply, ss_cold (own rows) | recovers | recovers | recovers | extracted amplifier, power-up benches (residue path and whole stage) |
| SNDR in band with 5 ps rms DAC clock jitter, estimator converged, worst corner | ≥ 54 dB | 54.68 dB (ss_hot) | 55.42 dB (ss_hot) | error model, from block runs with the amplifier extracted |
| The same at typical | ≥ 54 dB | 55.18 dB | 56.48 dB | error model |
| Model over transistors on leakage at typical, on the stage's own decisions (own goals standing in for the locked ones, pending) | 0.8414 to 1.1885 | 0.840 (0.469 % against 0.559 %) | 0.990 (6.41 % against 6.48 %) | error model and the stage transient of the same run |
| Decisions of the model's own flash that differ from the stage's, of 512 (own row) | ≤ 4 | 2 | 0 | error model |
| Logic against its reference model, unknown outputs after reset | 0 and 0 | 0 and 0 | | RTL in Icarus, logic bench |
| Logic routed on sky130hd, slow and fast corners, 5 % derate | slack ≥ 0, no violation | setup 6.06 ns, hold 0.106 ns, 0 violations | | OpenROAD flow, flow bench |
| Differential-loop phase margin of the drawn amplifier, signoff/ota.toml | ≥ 55° | 75.0 to 83.8° | | extracted amplifier, loop bench |

Every locked transistor row, the SNDR rows and every row of the project's own are met at every
corner with the amplifier extracted. The loop and hd3 benches run the two end trim codes, which
bound the code that the search picks (doc/notes/departures.rst). The drawn amplifier passes DRC in
the kit's KLayout deck and Magic's full rules with no error and matches its schematic in LVS
(signoff/ota.toml, doc/ota_layout.rst). All four planted faults are caught.

The locked agreement rows model_leakage_fast and model_leakage_slow cannot run: signoff writes
their word value decisions = "stage" into the deck header as a .param that ngspice rejects. They
stand in signoff/pending as a fault of the sign-off command, and the project's own rows run the
same bench with the number stage = 1 (doc/notes/model-decisions-header.rst). On those, slow mode
is within the 1.5 dB window and fast mode misses it by 0.02 dB at a leakage of 0.56 % (for the
kit cells' plain netlists only, and within the step of one decision near a threshold), where the
window is about 0.45 mV of residue wide.

SNDR is judged as the product would run: one calibration set per process corner and mode at
1.8 V and 27 °C, then the background estimator on the dither converged at the corner over its
stated record of 2^26 samples (doc/model.rst). With the set held and no tracking, the model reads
39.8 to 56.7 dB (doc/model_calibration.rst). Thermal noise alone limits the model at 59.6 to
63.4 dB, short of the architecture's 62 dB at tt and ss_hot in fast mode and at ss_hot in slow
mode. These, the CI time, the flash's clock buffer, the benches' loads and the MIM count stand in
signoff/pending with their figures.

![Layout of cestra_ota](doc/ota_layout.png)

Installed MIM, counted from the netlists' cap_mim_m3_1 devices at the typical capacitance of the
kit's model: 71.1 pF in the delay line, 3.9 pF in the feedback capacitors, 2.9 pF in the amplifier
and 1.8 pF in the bias generator, 79.8 pF by area alone against the budget of 80 pF, and 81.7 pF
with the kit's perimeter term. The delay line's fit counts its own 72.5 pF with an edge allowance
(doc/lattice.rst).

CI took 34 min 28 s in all in the run above and 32 min 14 s on 1252ee9, against the
specification's aim of 30 minutes, and 57 min 16 s on cc02784 on the slower machine, where the
stage's rows took 3166 s. On the same machine CI on dabf17f failed after 68 min 42 s, because a
model run passed its bench's 20-minute time-out. The leakage and model benches now allow 40
minutes (doc/notes/bench-time-outs.rst), and CI on 1d99dd3 exited 0 there in 67 min 28 s with
values.csv equal to cc02784's, its longest leakage run taking 29 minutes and its longest model
run 19. In the run of c3ee4b0 the stage's configuration took
1932 s for its rows on eight cores and 57 s for its three planted faults, and signoff/ota.toml ran
beside it on one core. The whole-stage transients carry the dither register, whose fifteen
flip-flops doubled their CPU time, while the model runs fell from 6.5 to 8.7 minutes to 2 to 10
CPU-minutes (doc/notes/bench-run-times.rst). The CI time stays in signoff/pending.

Other recorded runs:

| Run | Result | Record |
|---|---|---|
| `make fit`: the delay line's fit before transistors, typical, code 3 | 4.53 % fast, 3.76 % slow, 72.50 pF of MIM | doc/lattice.rst |
| `make trim-grid`: the trim search at typical, ss, ff and their crossings, extracted amplifier, run on e2b7490 before the DAC, bias and common-mode changes | ideal codes 0.91 to 6.41, half a step spare at every corner; the CI run's searches at the locked corners gave 0.92 to 6.40 | doc/trim_grid.rst |
| `make crossings`: each block's shortest bench at seven crossed corners, extracted amplifier, on the netlists of c585867 after its CI run | every row met: DAC headroom ≥ 131.0 mV, output common mode -14.4 to +13.3 mV (thinnest at ff with res and cap high, -40 °C, 0.85 V), pm_diff ≥ 65.8°, pm_cm ≥ 68.6° in fast mode, comparator delay ≤ 0.64 ns, dynamic thresholds ≤ 6.96 mV | doc/crossings.rst |
| `make bank-switch`: bank switches over 0.60 to 1.20 V at ss, 1.71 V, -40 °C | worst ωRonC 0.0447 against 0.05, 0 of 48 fail | doc/bank_switch.rst |
| `make budget`: signed worst-case leakage budget, arithmetic | worst line 30.7 % (fast, ff_cold), above the plan's 25 % and the limit of 30 %, from the coarser trim step; the leakage bench measures 8.28 % there | doc/budget.rst |
| Flash, DAC and bias runs at the corners and crossings, schematic, before the DAC's noise and dither changes | every figure within its limit | doc/flash_dac.rst |
| Amplifier loop runs at the corners, both modes and 0.85 to 0.95 V, extracted, with the low-frequency error pair | pm_cm 75.6 to 87.2°, pm_diff 75.0 to 83.9°, band-edge ratio 1.0007 to 1.094, dc_cm_db 39.4 to 45.2 dB | doc/ota.rst |
| `make model-calibration`, on the parameter files of the CI run of c3ee4b0 | converged SNDR 54.68 to 56.72 dB, frozen 39.8 to 56.7 dB | doc/model_calibration.rst |

`make input-cm` (doc/input_cm.rst), run on the netlists of c585867 after its CI run with the
amplifier extracted, gives 2.12 % at 0.85 V and 2.56 % at 0.95 V input common mode at typical in
fast mode, both at code 3. The row leakage_cm_low covers 0.85 V at ss_cold in CI.

## Commands

The main job draws the amplifier, then runs the whole stage at the typical corner in fast mode
(trim search, source level, transient and tone fit) and prints its leakage and power:

    make stage

The tests run the Python unit tests, draw the amplifier and reduce its extraction (build/layout/,
never committed), run `signoff run` whole on each configuration in signoff/ (with the model, the
logic's testbenches and its OpenROAD flow as benches) and print the pending list:

    make test

CI runs `bash .ci/run`, which installs the Python packages and calls `make test`. Longer runs are
make targets whose results are recorded in doc/, failures too: `make fit`, `make trim-grid`,
`make crossings`, `make bank-switch`, `make input-cm`, `make budget`, `make model-sweeps` and
`make model-calibration`.
`make layout-picture` redraws doc/ota_layout.png from the GDS, and `make datasheet RUN=...
NAME=...` writes doc/datasheet.rst from a whole sign-off run's folder.

## Tools

The project needs ngspice (45), Python 3.11 with numpy, scipy, matplotlib and the klayout package
(pytest for the tests), Magic and Netgen for the amplifier's checks, Icarus Verilog (13) for the
logic's testbenches, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the
logic's flow, make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. signoff is the project's sign-off: it runs the
benches named in signoff/cestra.toml at every corner of the locked limits
(signoff/cestra.limits.toml) and holds each figure to the specification, and for the drawn
amplifier (signoff/ota.toml with signoff/ota.limits.toml) it also requires zero DRC errors, an LVS
match and the extracted loop's margin. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its
reason.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: cestra_lattice (generated by its fit), cestra_comparator, cestra_flash, cestra_dac, cestra_ota, cestra_bias, and in cestra.spice the feedback network, the residue-path parent cestra_residue, the dither register cestra_dither and the top cell cestra |
| layout/ | The klayout.db script that draws cestra_ota with its common-mode feedback, the parallel-finger reduction of its extraction, its picture script and the primitives' and extraction's configurations |
| rtl/ | cestra_ctrl, the stage's logic, in SystemVerilog |
| flow/ | The OpenROAD flow's configuration and constraints for cestra_ctrl |
| benches/ | ngspice decks: loop, hd3, comparator, offset, bias, power-up (residue path and whole stage), common-mode recovery, residue offset, flash taps and mismatch, DAC switching, headroom, noise and mismatch, bank switch, resistor and capacitor corner factors; the logic's two Icarus testbenches |
| cestra/ | Python: the leakage bench with its trim search (cestra.leakage_bench), the tone measurement (cestra.measure), the error model and its bench (cestra.model, cestra.model_bench), the logic and flow benches (cestra.logic_bench, cestra.flow_bench), the dither sequence (cestra.dither), the lattice fit (cestra.lattice_fit) and the budget (cestra.budget) |
| tools/ | Recorded runs (trim grid, crossed corners and their configuration, bank switches, input common mode, the model's sweeps and its calibration record), the delay line's transistor check and the datasheet generator |
| signoff/ | The two configurations, the locked limits and the pending list |
| doc/ | The datasheet, the review table, the block pages (delay line, amplifier, amplifier layout, flash and DAC, error model, logic), the budget, recorded runs and design failures (doc/notes) |
| tests/ | Unit tests of the measurement, the trim search, the model, the dither register, the extraction's reduction, the logic and flow benches and the datasheet, their inputs (tests/cases) and the planted faults (tests/faults) |

# Cestra

Cestra is the first stage of a continuous-time pipeline ADC for the receive path of a wireline PHY,
in SKY130 at 1.71 to 1.89 V and -40 to 105 °C. The input is resistive and is never sampled. A
four-section RC lattice all-pass delay line carries the input to the summing nodes of a
transimpedance residue amplifier, while a 5-level flash and a current-steering NRZ DAC subtract its
coarse estimate one and a half clock periods later. The amplifier turns the difference into the
residue for stage 2 with a gain of 2. The stage clocks at 100 MHz for a 20 MHz band (fast mode) or
at 50 MHz for a 10 MHz band (slow mode), and a 3-bit trim code steps the lattice capacitors to absorb
the kit's RC spread.

```
                  +--------------------------------+
 vinp, vinn --+-->| cestra_lattice                 |-- sp, sn --+--> cestra_ota + CMFB --> voutp, voutn
              |   | 4 RC lattice sections, 1:2:1   |            |        ^                 (1 pF each)
              |   | last section, mode + trim banks|            |        |
              |   +--------------------------------+            +--- Rf || Cf (fast: 1 pF, slow: 2 pF)
              |                                                 |
              |   +-----------------------+   +--------------+  |
              +-->| cestra_flash          |-->| cestra_dac   |--+
                  | strings on the pins,  |   | 4 cascoded   |
   clk ---------->| 4 StrongARM, 4 dfxtp  |   | unit cells   |
                  +-----------------------+   +--------------+
   fast, trim[2:0] --> lattice banks, Cf switch, OTA bias            cestra_bias --> every block
   d[3:0] <-- retimed thermometer code
```

## Results

Every figure below comes from one CI run, `bash .ci/run` in a clean clone of commit a8ae6d7 on
the 8-core machine (later commits change only this page), whose `signoff run
signoff/cestra.toml` simulated the schematic: transistor-level netlists of every block with
estimated wire loads, no layout extracted. That run took 19 min 19 s and ended SIGNOFF OPEN. Worst means the worst corner of tt (1.8 V, 27 °C), ss_cold (1.71 V, -40 °C),
ss_hot (1.71 V, 105 °C) and ff_cold (1.89 V, -40 °C), with the corner named.

| Row | Limit | Fast mode | Slow mode | Source |
|---|---|---|---|---|
| Residue leakage at typical, -1 dBFS band-edge tone, after trim | ≤ 30 % | 3.30 % (code 3) | 5.18 % (code 3) | schematic, leakage bench |
| Residue leakage, worst corner | ≤ 30 % | 6.08 % (ss_hot, code 1) | 6.66 % (ss_hot, code 1) | schematic, leakage bench |
| Residue leakage, stretch | ≤ 20 % | 6.08 % | | schematic, leakage bench |
| Power at typical | ≤ 12 mW (fast), stretch ≤ 6 mW (slow) | 4.13 mW | 2.43 mW | schematic, leakage bench |
| Differential-loop phase margin, worst corner | ≥ 55° | 112.4° (ss_cold) | 102.4° (ff_cold) | schematic, loop bench |
| Common-mode loop phase margin, worst corner | ≥ 45° | 64.3° (ff_cold) | 54.0° (ff_cold) | schematic, loop bench |
| HD3 at 0.8 Vppd, DAC held, worst corner | ≤ -50 dBc | -76.8 dBc (ss_cold, 10 MHz) | -80.4 dBc (ss_hot, 5 MHz) | schematic, hd3 bench |
| Comparator decision delay at 10 mV overdrive, worst corner | ≤ 1.5 ns | 0.88 ns (ss_cold) | 0.89 ns (ss_cold) | schematic, comparator bench |
| Flash threshold systematic error, worst corner (architecture budget, no row) | ≤ 10 mV | 2.70 mV (ss_cold) | 2.70 mV (ss_cold) | schematic, comparator bench |
| Comparator offset sigma, 40 fixed-seed samples at tt | ≤ 8 mV | 5.44 mV | 5.44 mV | schematic, offset bench |
| Bias start-up after 1 µs and 1 ms ramps, worst corner | ≤ 10 µs | 0 µs | | schematic, bias bench |
| Bias amplifier loop phase margin, worst corner | ≥ 45° | 81.7° (ss_cold) | | schematic, bias bench |
| Power-up with the driver rising after the supply, ss_cold | recovers | recovers | recovers | schematic, power-up benches (residue path and whole stage) |
| SNDR with 5 ps rms DAC jitter | ≥ 54 dB | not built | not built | the model is not built yet |
| Model against transistors on leakage at typical | within 1.5 dB | not built | not built | the model is not built yet |

Every transistor row above is met at every corner. The power-up rows are the project's own, from
a second review of the plan. What is not built yet (the error model with its SNDR rows and
agreement goals, the logic and its flow, the OTA layout and the planted faults) stands in
signoff/pending with its reason.

Installed MIM, counted from the netlists' cap_mim_m3_1 areas at 2.0 fF/µm² (edge capacitance left
out): 43.3 pF in the delay line, 3.9 pF in the feedback capacitors, 1.7 pF in the OTA and 1.8 pF
in the bias generator, 50.8 pF in all against the budget of 80 pF.

Other recorded runs, each on the schematic:

| Run | Result | Record |
|---|---|---|
| `make bank-switch`: bank switches over 0.65 to 1.15 V at ss, 1.71 V, -40 °C | worst ωRonC 0.045 against 0.05, 0 of 56 fail | doc/bank_switch.rst |
| `make input-cm`: leakage at tt, fast mode, input common mode 0.85 and 0.95 V | 3.07 % and 3.55 %, code 3 | doc/input_cm.rst |
| `make fit`: the delay line's fit before transistors, typical, code 3 | 4.69 % fast, 4.32 % slow | doc/lattice.rst |
| `make budget`: signed worst-case leakage budget | worst line 26.6 % (fast, ff_cold) | doc/budget.rst |

## Commands

The main job runs the whole stage at the typical corner in fast mode (trim search, source level,
transient and tone fit) and prints its leakage and power:

    make stage

The tests run the measurement's unit tests, then the whole sign-off, and print the pending list:

    make test

CI runs `bash .ci/run`, which installs the Python packages and calls `make test`.

## Tools

The project needs ngspice (45), Python 3.11 with numpy and scipy (pytest for the tests), make, the
sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. signoff is the project's sign-off:
it runs the benches named in signoff/cestra.toml at every corner of the locked limits
(signoff/cestra.limits.toml) and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in signoff/pending with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One subcircuit a file: cestra_lattice (generated by its fit), cestra_comparator, cestra_flash, cestra_dac, cestra_ota, cestra_bias, and the top cell cestra with cestra_feedback |
| benches/ | ngspice decks: loop, hd3, comparator, offset, bias, power-up (residue path and whole stage), bank switch, resistor and capacitor corner factors |
| cestra/ | Python: the leakage bench (cestra.leakage_bench), the tone measurement (cestra.measure), the lattice fit (cestra.lattice_fit) and the budget (cestra.budget) |
| tools/ | Recorded sweeps (bank switches, input common mode), the summing-node measurement and the delay line's transistor check |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design notes, the review table, the budget, the delay line, recorded sweeps and design failures (doc/notes) |
| tests/ | Unit tests of the measurement and of the trim search's choice, and their inputs (tests/cases) |

Bench run times
===============

CI took 70 min on the 8-core machine when the amplifier was first extracted. Single runs at tt in fast mode
(``signoff sim``, one core each, with other simulations on the machine) showed where it went:
a leakage run took 12.4 min (slow mode 17.5 min), an hd3 run 7.9 min, a comparator run 2.3 min
and a loop run 0.8 min, and the stage power-up run at ss_cold 7.7 CPU-min.

Operating points
----------------

Newton does not converge directly on the residue path or on the bias generator from the default
start, so each operating point takes dynamic gmin stepping (2.6 s on the residue path) and, in
slow mode at -40 C, true gmin stepping (about 10 s). Every AC analysis solves the operating point
again. The trim search runs 48 of them, which took 2.1 min in fast mode and 5.8 min in slow mode.

The search now solves one operating point at each of its three temperatures, writes its node
voltages, and runs that temperature's 16 AC analyses in a deck that holds them as .nodeset
values. Newton then converges directly at every code. On the netlists of the tt run above, the
lattice and transimpedance figures of all 24 codes and temperatures agree with the unseeded search
within 2.2e-5 relative, and the search takes about a minute. Nodesets on a few nodes (the outputs,
the summing nodes, the bias generator's gate) did not help, and nodesets from one mode did not
carry over to the other.

The cause of the failed direct Newton iterations was not traced. The residue amplifier alone with
ideal feedback converges directly once its outputs start at vcm, but not with its own feedback
network in place. A likely cause is the capacitor side of every switch that is off (the slow
feedback capacitors in fast mode, the unused trim and slow banks of the delay line). Both switch
bodies are tied there, so that node is held only by two junctions' leakage. The loop and hd3
benches reach ngspice's transient fallback at ss_cold, which signoff notes, and a loop run there
takes about four minutes against one at tt. Nothing was changed for it.

Transient steps
---------------

The hd3 bench settled ten periods and measured eight at 512 points a period. Two periods settle
to within 0.003 dB of ten, and four measured periods read within 0.006 dB of eight at the first
end code (tt, fast mode).
256 points a period read 0.42 dB below 512 at -84.5 dBc, and 128 points 0.58 dB. The bench now
settles two, measures four at 256 points, and takes about 40 s.

The comparator bench stepped its delay transients at a 500th of a period and its tone transients
at a 250th. At a 200th and a 100th the delay at ss_cold with 0.85 V is 0.601 ns against 0.606 ns,
and the dynamic threshold error 6.848 mV against 6.834 mV, and a run takes 99 s instead of 152 s.
About 40 s of a run is its 21 operating points.

The leakage bench keeps its step of a 100th of a period. At a 40th, the path transient's delay
moved from 16.71 to 16.45 ns and its gain by 1 %, and the stage transient's leakage at tt from
2.87 to 2.95 %, for a quarter less time. ngspice's device bypass (option bypass=1) saved 16 % on
the stage transient and moved the leakage to 7.84 %, so it is not used.

Planted circuit fault
---------------------

The planted fault for pm_fast tied the feedback capacitors to the opposite summing nodes. With
that positive feedback, the loop bench's operating points at ss_cold fell through gmin and source
stepping to ngspice's transient fallback, and the run took more than 14 minutes after every other
run had ended. The fault now draws the feedback capacitors at half their side (about 0.25 pF).
The same row catches it: pm_diff at tt in fast mode falls from 75.0 to 39.4 deg, and the run takes
a minute.

Solver, merged fingers and settling
-----------------------------------

CI then took 57 min 26 s (c585867). A profile of 32 clock periods of the stage transient at tt
(``rusage all``) showed 4270 equations, 116 accepted time points a period, about four Newton
iterations a point, and three quarters of the time in loading the devices. The extracted
amplifier held 216 of the stage's 725 transistors, one for each drawn finger.

* Magic's extraction is reduced for simulation by layout/reduce.py (doc/ota_layout.rst). The
  stage transient then has 3545 equations and takes 13 % less time, with the same residue.
* ngspice's KLU solver in the residue-path decks (loop, hd3, power-up, residue offset) and in the
  leakage bench's seed and search decks. At ss_cold the loop bench's operating points had fallen
  through gmin and source stepping to the transient fallback; with KLU, gmin stepping converges,
  and a run took 1 min 7 s against 2 min 48 s side by side with the same figures. A search deck
  took 8 s against 17 s, its figures within 9.4e-4 relative.
* The stage settles for 8 clock periods instead of 16. At ss_cold in slow mode, a tone fit from
  period 8 reads 9.7052 % and one from period 16 reads 9.6986 %.
* The loop bench reads the supply from its source instead of an operating point.
* The stage's configuration runs on every core. The amplifier's configuration, now a few minutes
  on one core, runs beside it.

A leakage run at tt in fast mode took 8 min 20 s against about 12 min: 21 s for the seed and
search, 2 min 33 s for the path transient, and 5 min 13 s for the stage transient.

Tried and left out: a tighter truncation-error tolerance (trtol=1) with longer maximum steps
took as long and flipped a flash decision (doc/notes/leakage-near-threshold.rst). Fitting half
of the 128-period pattern and taking the other half as its inverse read 0.15 to 0.2 % of full
scale off the whole, because the residue is not exactly odd (8 mV rms of 92 mV). A shorter
coherent pattern near the band edge widens the quantizer's spread at the tone.

CI on 6a22dcb took 30 min 15 s: 1708 s for the stage's rows on eight cores and 81 s for its
planted fault. The eight leakage runs at the locked corners took 9.6 to 15.8 minutes (ff_cold the
longest) with all eight cores busy, and the two at 0.85 V input common mode started only after
the locked rows' runs, at 16 minutes, and set the end of the spec check. The plan's 25 minutes is
still missed after three rounds of changes, and the CI time stays in signoff/pending. The next
step in view is the trim search's path transient, which the plan asks to be short.

The short path transient (doc/notes/path-short-transient.rst) was meant to replace the trim
search's 136-period path transient. It took 5 to 22 minutes against 2.5, because its decision
readout cost about 23 Newton iterations a time point, and its prediction missed the path
transient by up to 68 ps, so the search keeps the long transient.

With the error model, the logic and its flow, CI on e11afde took 35 min 46 s: 2019 s for the
stage's rows and 99 s for its three planted faults. The eight model runs took 5.9 to 8.3 minutes
each, most of it in two 136-period path transients (the trim search's and the model's own at the
stage's pin phase), and the flow about 3 minutes. The model runs start after the locked leakage
runs, and the two leakage runs at 0.85 V after the model runs.

Dither register and the model's runs
------------------------------------

The dither register's fifteen dfrtp_1 and its driver (440 transistors) first sat inside
cestra_flash, so every transient that holds the flash paid for it: at tt in fast mode the trim
search's path transient went from 70 to 213 CPU-s and the whole-stage transient from 148 to
325 CPU-s (/usr/bin/time on the decks, doc/notes/dither-register-cost.rst). The register now sits
in the top cell on a clock buffer of its own, so the path transient, which holds only the flash,
the flip-flops and the DAC, is back at 64 CPU-s. The whole-stage transient still carries it.

The model bench no longer runs a path transient of its own at 1.8 V and 27 °C, since the trim
search's path deck now loads d0 to d3 as the stage does, and its runs on the stage's decisions
(stage = 1) leave out the noise runs and the calibration point.

CI on c3ee4b0 took 34 min 28 s: 1932 s for the stage's rows on eight cores and 57 s for its three
planted faults. CI on 1252ee9, with the same benches, took 32 min 14 s. Each run's time from its start to its last line, with all eight cores busy:

.. list-table::
   :header-rows: 1

   * - Runs
     - Minutes
   * - Leakage at the four corners, both modes
     - 9.7 to 17.2 (ff_cold in slow mode the longest)
   * - Leakage at 0.85 V input common mode, ss_cold
     - 8.9 and 10.6
   * - Model on its own flash, four corners, both modes
     - 1.9 to 5.8
   * - Model on the stage's decisions at tt (stage = 1)
     - 8.8 and 10.0
   * - The locked agreement rows' model runs
     - under 0.1 each, since ngspice stops on the header (doc/notes/model-decisions-header.rst)

The leakage runs and the model's stage-decision runs hold the whole-stage transient and set the
CI time. A register of degree 7 would roughly halve its cost at the price of a dither with 127
spectral lines, and was not taken. The CI time stays in signoff/pending.

Leakage and model bench time-outs
=================================

CI on a clean clone of dabf17f ended SIGNOFF FAIL on signoff/cestra.toml after 68 min 42 s. The
slow-mode model run with stage = 1 at tt had not finished after the model bench's 20 minutes.
Its whole-stage transient had run for 13 minutes when it was stopped, while the fast-mode run
of the same bench took 17 minutes in all. The leakage run at ff_cold in slow mode took 28 of its
30 minutes in the same run. No bench had changed since the green run of cc02784 on the same
machine, where the slow-mode model run with stage = 1 finished in 932 CPU-s.

The cause is the machine. Its eight cores are all busy through the spec check, and there the
same decks take 1.5 to 2.3 times the CPU time that they took on the machine that the time-outs
were sized on. Even so, the model bench with stage = 1 runs exactly the leakage bench's trim
search and whole-stage transient, so its allowance should never have been shorter than the
leakage bench's.

Fix: both benches allow 40 minutes. No deck, step or record length changed, and a run that
hangs still fails at the time-out. The CI time stays in signoff/pending (ci_time).

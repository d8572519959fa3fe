Row parameter with a word value in the deck header
==================================================

The agreement rows run the model bench with decisions = "stage". signoff passes every row
parameter to a command bench as an environment variable and also writes it into the corner's
header as a .param line, so the header holds ``.param decisions=stage``. ngspice reads the word
as an undefined parameter ("Undefined parameter [stage]") and stops on the first deck that
includes the header. A run of ``signoff sim signoff/cestra.toml model --corner tt --at fast=1
--at decisions=stage`` ended so on its first deck (residue_seed.sp).

The fault is in how the sign-off command writes a word value, so the locked rows
model_leakage_fast and model_leakage_slow and their two goals stand in signoff/pending with a
reason that starts with 'tool:'. The bench includes the header as signoff writes it, so those runs
fail rather than run on an edited copy.

The project's own rows model_leakage_stage_fast and model_leakage_stage_slow, with the goals
model_agreement_stage_fast and model_agreement_stage_slow, run the same bench with the number
stage = 1, which ngspice reads. They stand in for the locked rows with the same limits, and
model_decision_differences runs in the same two runs. The make targets run the model on its own
flash with ``--at stage=0``, since the word decisions = "model" meets the same fault.

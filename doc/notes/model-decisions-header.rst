Row parameter with a word value in the deck header
==================================================

The agreement rows run the model bench with decisions = "stage". signoff passes every row
parameter to a command bench as an environment variable and also writes it into the corner's
header as a .param line, so the header held ``.param decisions=stage``. ngspice reads that value
as an undefined parameter and stops on the first deck, so every run of those rows would have
failed before its first simulation.

Fix. The model bench writes a copy of the header without that line (model_header.spice in the
run's folder) and includes the copy in its decks. The bench takes decisions = "model" for its own
flash, so that ``signoff sim ... --at decisions=model`` runs the SNDR run alone.

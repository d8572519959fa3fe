Common-mode margin from a closed-loop response
==============================================

The loop bench took the common-mode loop gain as T = G/(1 - G) from the response of the sense
node to an AC source on the reference input. That holds only when the error amplifier's two
inputs act as exact opposites, and the split-tail degenerated pair did not. Broken inside at the
error amplifier's gate with Tian's voltage and current injection, ff_cold in slow mode gave 47.1
to 47.7 deg where the bench printed 54.0, and tt in slow mode 51.8 against 57.8.

cestra_ota now brings out its sense node (cm) and its error amplifier's gate (cmg) as two pins,
which the parent joins, and the loop bench breaks the loop between them with a Tian probe, as it
does the differential loop between the amplifier's outputs and the feedback side. Both pins are
labelled in the drawn amplifier, so the probe keeps its place after extraction.

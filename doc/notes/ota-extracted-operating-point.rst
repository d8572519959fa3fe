Extracted amplifier's operating point by transient fallback
===========================================================

With the amplifier of 45cbed7 extracted, ngspice finds the loop bench's operating point only
through its transient fallback in 11 of the 24 runs of the corner, mode and input common-mode
grid, after dynamic gmin stepping, true gmin stepping and source stepping fail. signoff reports it
as a note in signoff/ota.toml's run. The schematic amplifier converges directly at every point,
and so did the first build's extraction (tt in slow mode, the one point compared).

The fallback comes from the amplifier, not from the bench's reference feedback network: the loop
bench of 5a3f8c2 with the new amplifier falls back at tt in fast mode as well, and both benches
print the same pm_diff_deg, pm_cm_deg and cm_error_mv to five digits. A DC iteration limit of
500 (``option itl1=500``) did not help. The figures agree with the schematic's within the
layout's own shifts (Residue amplifier layout, Results), so the operating point that the
fallback finds is taken as the circuit's. No fix is in place.

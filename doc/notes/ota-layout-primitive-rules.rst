Design rules found on the amplifier's test cells
================================================

The first test cells of the layout primitives (``signoff run layout/primitives.toml
--only drc,lvs``) matched in LVS but failed DRC on five rules, each fixed in the
primitive before the amplifier was placed.

The gate contacts sat 0.23 um from the diffusion, under the 0.235 um that a poly
contact needs from p+ diffusion (licon.9 with psdm.5a), and the gate bar now starts
0.35 um above the diffusion. The substrate and well tap strips enclosed their contacts
by less than 0.12 um in both directions (licon.7) and now enclose them by 0.12 um. The
MIM capacitor's top-plate landing on metal3 was 1.1 um from the bottom plate, under the
1.34 um to unrelated metal3 (capm.11), and now sits 1.5 um away. The body rail of an
isolated well was 0.13 um from the source bar on metal1 (met1.2). The gate's local
interconnect did not cover every contact to metal1 (ct.4) and now runs the full length
of the gate bar.

In the test cell with two isolated wells, the well at the end of the row was placed with
the ordinary 2 um gap from the well at the centre, under the 6.3 um deep n-well spacing
(dnwell.3) and the 4.5 um from deep n-well to n-well (nwell.7). The ends of a row now keep
the 6 um gap between n-well rings from the centre's last well too.

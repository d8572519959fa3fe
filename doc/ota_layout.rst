Residue amplifier layout
========================

The residue amplifier cestra_ota and its common-mode feedback are drawn by one klayout.db script,
layout/cestra_ota.py, which writes build/layout/cestra_ota.gds. The script reads every device's
name, model, width, length and nets from the schematic (spice/cestra_ota.spice), so a resized
schematic is drawn again without edits. Only the floorplan tables in the script say where each
device goes. The script stops when a table names a device that the schematic does not have, or
when the schematic has a device that no table places.

.. image:: ota_layout.png

The layout measures 316 um by 54 um. Two rows face one routing channel. The nfets stand on the
vss rail at the bottom, and the pfets hang under the vdd rail at the top in one n-well tied to
vdd. The Miller and sense capacitors (cap_mim_m3_1) and resistors (res_high_po) sit at the two
ends of the pfet row, outside the n-well, and the error amplifier's degeneration resistor xrd
ends the nfet row.

=========  ===========================  =====================================  ===========================
Row        Centre                       Mirrored pairs, centre outwards        Ends
=========  ===========================  =====================================  ===========================
nfet       xinp, xinn (ABBA)            xtail halves, xnkp/xnkn, xnsp/xnsn,    bias devices on the left;
                                        xn2p/xn2n                              xne1, xm1, xm2, xne2, xrd
                                                                               on the right
pfet       xppf, xppb, xpvp, xpvn,      xpcp/xpcn, xpfp/xpfn, xpkp/xpkn,       none
           xpc, xpd                     xp2p/xp2n, xrzp/xrzn, xccp/xccn,
                                        xrsp/xrsn, xcsp/xcsn
=========  ===========================  =====================================  ===========================

Devices
-------

A transistor is a row of vertical poly fingers on one diffusion, with its gate bar on poly and
local interconnect above the diffusion and its source columns tied below it, either straight
into the rail or to a source bar. Gate and drain reach metal2 bars above the device. Each device
is drawn with the fewest fingers of at most 10 um, so fingers stay at 7 um or more wherever the
device is that wide. The kit's 1.8 V models have one width bin from 7 to 100 um, and narrower
fingers would simulate with other parameters than the wide schematic device. A device narrower
than 10 um is one finger. The drawn width of every device is within 0.1 % of the schematic's.

An nfet whose body is not vss sits in its own p-well over deep n-well. Its body tap runs under
the device, and an n-well ring with its own tap, tied to vdd, closes the well. Two such wells
keep 6 um between their n-well rings (6.8 um between the deep n-wells).

The resistors are straight bars of high-resistance poly with the kit's 2 um contact slots at both
heads. The capacitors have the metal3 bottom plate and the capm top plate strapped to metal4
through via3, and both plates leave on the side that faces the channel.

Matching
--------

The input pair xinp and xinn is drawn as ABBA on one diffusion. Each quarter has four fingers of
10 um at l=0.18, the quarters share the tail's source columns, and one dummy finger at each end
has its gate, source and drain on tail. The pair sits in one isolated well with its body tap on
tail.

The error amplifier's pair xm1 and xm2 is drawn the same way when both devices have the same
model, size and body. Because their sources (e1, e2) differ, the four quarters are then separate
diffusions, each with a dummy finger at both ends. In the present schematic the two bodies are
separate nets (e1, e2), so each device has its own isolated well and the pair is side by side,
not common-centroid.

Every other pair is placed as mirror images about the centre line, and the tail source xtail is
split in two halves on either side of the input pair.

Routing
-------

Each metal2 bar of a device meets a straight metal3 stub that runs to the net's metal2 track in
the channel, with one track for each net. The stubs of a mirrored pair are mirrored too. The two
nets of a differential pair share one track when their spans do not overlap (outp and outn, the
folding and cascode nodes) and take neighbouring tracks when they do (inp and inn, which both
span the centre). The nfet row's vdd for the isolated wells comes from one stub down from the
pfet rail.

Every port is labelled on metal in the top cell, on metal2 (pin and label) over its track and on
metal1 over the rails. The sense node cm and the error amplifier's gate cmg are separate ports,
not joined inside the layout. The parent joins them, so that the loop can be broken there after
extraction. The port fast has no device inside the amplifier and is a labelled piece of track.

==========================================  =========  ======================
Ports                                       Metal      Place
==========================================  =========  ======================
inp, inn, outp, outn, cm, cmg, vcm, ibias,  metal2     channel tracks
fast, fastb
vdd                                         metal1     rail above the pfets
vss                                         metal1     rail below the nfets
==========================================  =========  ======================

Building and checking
---------------------

The layout, the test cells of the primitives and the picture above are made from the project's
root::

    make layout
    python3 layout/cestra_ota.py --primitives build/layout/primitives
    signoff run layout/primitives.toml --only drc,lvs
    signoff extract signoff/ota.toml cestra_ota
    signoff run signoff/ota.toml
    python3 layout/picture.py

The test cells hold nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt, an ABBA pair with shared and
with split sources in isolated wells, the two high-resistance poly widths, a MIM capacitor and
the tap rails. Every test cell passes DRC and LVS. ``signoff extract`` writes the extracted
netlist build/extracted/cestra_ota.spice, which every bench of signoff/ota.toml simulates.

Results
-------

The figures below come from ``signoff run signoff/ota.toml`` at commit 11d6136,
with the loop testbench that sweeps every trim code and prints the worst margin (verdict SIGNOFF
PASS). DRC ran the kit's KLayout deck on one thread with the front-end, back-end and off-grid
rules, and Magic's full rules. Density and antenna rules were not run.

=====================  ===========================================================
Check                  Result
=====================  ===========================================================
drc                    no violation in either deck
lvs                    Magic's flattened extraction and netgen match uniquely
pex                    capacitance only (parasitics "c")
pm_diff_extracted      105.4 deg worst (ss_cold, fast=0), 105.4 to 115.2 deg over
                       the 8 corner and mode points, limit 55 deg
faults                 the planted gate swap is caught by lvs
area                   17166 um\ :sup:`2` (signoff's figure)
=====================  ===========================================================

The loop testbench also prints the common-mode margin and the output common-mode error. The
table holds the worst over the eight trim codes at each point, from the run above for the
extracted netlist and from ``signoff sim signoff/ota.toml loop --corner tt,ss_cold,ss_hot,ff_cold
--at fast=0,1 --schematic`` for the schematic. Only pm_diff_deg has a row in signoff/ota.toml.

=========  ====  ===================  ===================  ===================
Corner     fast  pm_diff_deg          pm_cm_deg            cm_error_mv
                 schematic/extracted  schematic/extracted  schematic/extracted
=========  ====  ===================  ===================  ===================
tt         0     110.7 / 111.3        51.6 / 49.0          -22.0 / -20.8
tt         1     115.6 / 115.2        57.4 / 54.4          -27.9 / -26.7
ss_cold    0     104.3 / 105.4        61.6 / 58.8          13.5 / 17.3
ss_cold    1     111.2 / 113.2        65.6 / 62.6          20.1 / 24.7
ss_hot     0     112.1 / 111.0        55.2 / 52.4          -20.8 / -17.4
ss_hot     1     115.2 / 113.0        60.3 / 57.1          -23.4 / -19.4
ff_cold    0     104.5 / 106.0        47.3 / 45.2          -26.4 / -27.1
ff_cold    1     110.2 / 111.6        54.0 / 51.4          -36.3 / -37.9
=========  ====  ===================  ===================  ===================

The layout costs 2.1 to 3.2 degrees of common-mode margin, against the 10 degrees that the
architecture sets aside for it. The
common-mode margin under 55 degrees and the output common-mode error over 15 mV are already
there on the schematic.

Planted fault
-------------

tests/faults/centroid_gate_swap.patch gates the fourth quarter of every ABBA pair with the second
device's gate while it keeps the first device's drain, as if the input gates were swapped at one
quarter of the common centroid. signoff/ota.toml rebuilds the layout with the patch and expects
lvs to fail, which it does (five nfet_01v8_lvt devices in the layout against four in the
schematic, after parallel devices are merged).

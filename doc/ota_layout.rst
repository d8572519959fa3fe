Residue amplifier layout
========================

The residue amplifier cestra_ota and its common-mode feedback are drawn by one klayout.db script,
layout/cestra_ota.py, which writes build/layout/cestra_ota.gds. The script reads every device's
name, model, width, length and nets from the schematic (spice/cestra_ota.spice), so a resized
schematic is drawn again without edits. Only the floorplan tables in the script say where each
device goes. The script stops when a table names a device that the schematic does not have, or
when the schematic has a device that no table places.

.. image:: ota_layout.png

The layout measures 536 um by 58 um. Two rows face one routing channel. The nfets stand on the
vss rail at the bottom, and the pfets hang under the vdd rail at the top in one n-well tied to
vdd. The Miller capacitors (direct and cross-coupled) and sense capacitors (cap_mim_m3_1) and
the resistors (res_high_po) sit at the two ends of the pfet row, outside the n-well. The error
amplifier's degeneration resistors xrd1 and xrd2, the low-pass capacitor xcl and resistor xrl end
the nfet row on the right, and the low-frequency error pair and its tail end it on the left.

=========  ===========================  =====================================  ===========================
Row        Centre                       Mirrored pairs, centre outwards        Ends
=========  ===========================  =====================================  ===========================
nfet       xinp, xinn (ABBA)            xtail halves, xnkp/xnkn, xnsp/xnsn,    bias devices, xne3, xm3
                                        xn2p/xn2n                              and xm4 (ABBA) on the left;
                                                                               xne1, xm1 and xm2 (ABBA),
                                                                               xne2, xrd1, xrd2, xcl, xrl
                                                                               on the right
pfet       xppb, xpvp, xpvn, xpc,       xpcp/xpcn, xpkp/xpkn, xp2p/xp2n,       none
           xpck, xpd                    xrzp/xrzn, xccp/xccn, xcxp/xcxn,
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
than 10 um is one finger, and an ABBA quarter has an even number of fingers, so that the dummies
at both of its ends see its source on both sides. The drawn width of every device is within
0.1 % of the schematic's.

An nfet whose body is not vss sits in a p-well over deep n-well, one well for each device or
matched pair. Its body tap runs under the device, and an n-well ring with its own tap, tied to
vdd, closes the well. Two such wells keep 6 um between their n-well rings (6.8 um between the
deep n-wells).

The resistors are straight bars of high-resistance poly with the kit's 2 um contact slots at both
heads. The capacitors have the metal3 bottom plate and the capm top plate strapped to metal4
through via3, and both plates leave on the side that faces the channel.

Matching
--------

The input pair xinp and xinn is drawn as ABBA on one diffusion. Each quarter has four fingers of
10 um at l=0.18, the quarters share the tail's source columns, and one dummy finger at each end
has its gate, source and drain on tail. The pair sits in one isolated well with its body tap on
tail.

The error amplifier's pair xm1 and xm2 is drawn ABBA as well, in one isolated well with its
body tap on em, the midpoint of the degeneration. Because the sources (e1, e2) differ, the four
quarters are separate diffusions of four fingers of 7.5 um at l=0.18, each with a dummy finger
at both ends tied to its own source. A matched pair whose devices differ in model, size or body
would be drawn side by side instead, each in its own well.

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
    signoff run signoff/ota.toml
    python3 layout/picture.py

The test cells hold nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, an ABBA pair with shared and
with split sources in isolated wells, the two high-resistance poly widths, a MIM capacitor and
the tap rails. Every test cell passes DRC and LVS.

``make layout`` also writes the netlist that the benches simulate. ``signoff extract
layout/extract.toml cestra_ota`` writes Magic's flat extraction to build/extracted/cestra_ota.spice,
with every finger as a device of its own and every node's capacitance to substrate.
layout/reduce.py then merges the fingers that share all four nets, the model and every size into
one device with ``m`` and ``mult`` (325 transistors to 65) and keeps every other line. ngspice
solves the merged devices with the same currents and charges, and the kit's mismatch, which
scales with 1/sqrt(w l mult), draws the spread of the fingers' mean. Both configurations name
build/layout/cestra_ota.reduced.spice as the cell's extracted netlist, so signoff simulates it in
every bench that holds the amplifier. Netgen's LVS still compares the layout with the schematic.

On the netlists of c585867, a stage transient of 32 clock periods at tt gave the same residue
within 3e-9 V with either netlist and took 13 % less time merged, and 100 fixed-seed samples of
the residue offset bench gave a sigma of 7.53 mV merged and 7.57 mV unmerged (``signoff sim
signoff/cestra.toml residue_offset --corner tt --at fast=1 --samples 100``, the unmerged run with
the configuration pointed at Magic's netlist).

Results
-------

The figures below come from ``signoff run -j 2 signoff/ota.toml`` on the netlist of f96aac7,
verdict SIGNOFF PASS, on the reduced extraction, whose loop testbench
runs the two end trim codes and prints the worse. DRC ran the kit's KLayout deck on one thread
with the front-end, back-end and off-grid rules, and Magic's full rules. Density and antenna rules
were not run.

=====================  ===========================================================
Check                  Result
=====================  ===========================================================
drc                    no violation in either deck
lvs                    48 devices and 12 ports match
pex                    capacitance only (parasitics "c"), 2293 fF of wiring
pm_diff_extracted      75.0 deg worst (ss_hot, fast=0), 75.0 to 83.8 deg over
                       the 8 corner and mode points, limit 55 deg
faults                 the planted gate swap is caught by lvs
area                   31266 um\ :sup:`2` (signoff's figure)
=====================  ===========================================================

The common-mode margin, the band-edge ratio and the output common-mode error of the extracted
amplifier are in the loop table of the residue amplifier's page, from the stage's configuration.
The low-pass resistor xrl (91 um) and the longer row of the error amplifier make the layout 53 %
larger than before.

Planted fault
-------------

tests/faults/centroid_gate_swap.patch gates the fourth quarter of every ABBA pair with the second
device's gate while it keeps the first device's drain, as if the input gates were swapped at one
quarter of the common centroid. signoff/ota.toml rebuilds the layout with the patch and expects
lvs to fail, which it does (nine nfet_01v8_lvt devices in the layout against six in the
schematic, after parallel devices are merged).

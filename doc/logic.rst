cestra_ctrl logic
=================

Design
------

cestra_ctrl (rtl/cestra_ctrl.sv) is the stage's only synthesised logic. It registers the flash's
thermometer code a second time, encodes it as the stage-1 code with single bubbles corrected, and
holds the mode and trim settings that drive the stage's fast and trim pins. Every register runs
on the stage's clock (10 ns in fast mode, 20 ns in slow mode), and every output comes straight
from a register.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The stage's clock, rising edge
   * - rst_n
     - input
     - Reset, active low. Asserts asynchronously and releases through a two-flop synchroniser
   * - d[3:0]
     - input
     - Thermometer code of the flash as retimed by its dfxbp flip-flops. d[0] is the comparator
       at -375 mV and d[3] the one at +375 mV
   * - load
     - input
     - When high at a rising edge, fast and trim take fast_in and trim_in
   * - fast_in, trim_in[2:0]
     - input
     - Next mode and trim code
   * - fast
     - output
     - Mode for the stage's fast pin, high for fast mode
   * - trim[2:0]
     - output
     - Trim code for the stage's trim pins
   * - code[2:0]
     - output
     - Stage-1 code, 0 to 4
   * - element[3:0]
     - output
     - The DAC units that were on for that code (d_q one edge later), for the recombination's
       weight for each unit
   * - bubble
     - output
     - High when the code was taken from a pattern out of thermometer order

A pattern on d at rising edge n is taken into d_q on that edge, and its code, element bits and
bubble flag appear after edge n+1. A setting presented with load high at edge n appears on fast and trim after that
edge, and the outputs never change between edges.

Encoding and bubble correction
------------------------------

The DAC switches one unit for every comparator that is high, whatever their order, so the code is
the number of ones in d_q. For the three single bubbles (one adjacent pair out of order) this is
the thermometer code that the flash was meant to give, and for the other out-of-order patterns it
is still the number of DAC units that the residue contains. bubble is set for every pattern that
is not a thermometer code.

========  ====  ======  =========================================
d[3:0]    code  bubble  Kind
========  ====  ======  =========================================
0000      0     0       thermometer
0001      1     0       thermometer
0011      2     0       thermometer
0111      3     0       thermometer
1111      4     0       thermometer
0010      1     1       single bubble, corrected to 0001
0101      2     1       single bubble, corrected to 0011
1011      3     1       single bubble, corrected to 0111
0100      1     1       two or more bubbles
0110      2     1       two or more bubbles
1000      1     1       two or more bubbles
1001      2     1       two or more bubbles
1010      2     1       two or more bubbles
1100      2     1       two or more bubbles
1101      3     1       two or more bubbles
1110      3     1       two or more bubbles
========  ====  ======  =========================================

Reset
-----

rst_n clears the synchroniser at once, and the synchroniser's output clears every other register
in the same instant, so all outputs are 0 (slow mode, trim code 0, code 0) as soon as rst_n falls,
with or without a clock. After rst_n rises, the synchroniser's output rises on the second rising
edge, and the registers take their first new values on the third. rst_n can therefore be released
at any point of the cycle.

Testbenches
-----------

Both testbenches run in Icarus (iverilog -g2012) through the logic bench (cestra/logic_bench.py),
which compiles and runs them in the run's own folder and prints failures and unknowns. It fails
when Icarus is missing, when a testbench does not compile or stops early, or when a count is
missing, repeated, not a whole number, or backed by no checks at all. The testbenches run on the
RTL alone, and neither the synthesised nor the routed netlist is simulated.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Testbench
     - Stimulus and checks
     - Prints
   * - benches/cestra_ctrl_tb.sv
     - A cycle model in the testbench (its own table of all 16 patterns, and a count of edges since
       release) is compared with every output 1 ns after each rising edge and after every input
       change between edges. Directed: release with every input active, every pattern and every
       ordered pair of patterns, each single bubble beside each thermometer code, every setting
       loaded and then held while fast_in, trim_in and load move, and reset pulses of 0 to 3
       cycles asserted and released between edges. Random (fixed seed): 10,000 cycles at 10 ns
       and 10,000 at 20 ns, with loads, input changes between edges and reset pulses
     - checks, failures (the first ten are listed)
   * - benches/cestra_ctrl_reset_tb.sv
     - Reset asserted with the clock stopped and every input x, then held with the clock running
       and the inputs x or z, released between edges with known inputs, and asserted again in
       operation. Every output bit is checked after each clock edge and after reset is asserted or
       released
     - checks, unknowns (output bits that are x or z)

Flow
----

The flow bench (cestra/flow_bench.py) runs the stock OpenROAD flow (``make -f
$FLOW_HOME/Makefile``) on flow/config.mk with TMPDIR=/tmp and NUM_CORES=1, and writes
everything under the run's own folder. It reads the final report for the worst setup and hold
slack and the detailed router's report for the violations, and fails when the flow fails, when a
figure is missing, or when the final constraints no longer hold the derate.

==========================  ===========================================================
Setting                     Value
==========================  ===========================================================
Platform                    sky130hd
Corners                     slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
Synthesis                   SYNTH_ARGS = -noabc
Clock                       10 ns, 0.1 ns uncertainty, propagated after clock tree synthesis
Derate                      cell delays 0.95 early and 1.05 late, at both corners
Inputs                      2.0 ns late and 0.2 ns early, driven by a dfxtp_1
Outputs                     2.0 ns late and 0.0 ns early, 20 fF load
rst_n                       false path (it clears only the synchroniser)
Floorplan                   70 x 70 um die, 60 x 60 um core, placement density 0.35
Hold repair margin          0.1 ns
==========================  ===========================================================

violations is the number of routing DRC violations that the detailed router leaves plus the
number of nets that fail the antenna check after its repair, both on the routed design that the
fill step leaves unchanged. The kit has no Liberty at 105 C, so the slow corner is 100 C at
1.60 V, 0.11 V below the stage's lowest supply. The routed GDS is not run through the kit's DRC deck and the flow's
LVS is not run (it fails as installed).

Results
-------

The figures below come from the logic and flow benches in the CI run of d23358d (Icarus 13.0, the
stock OpenROAD flow), after the element output was added. The slack is the flow's own timing of
the routed block with its extracted parasitics (OpenRCX). A flow run took 3 min 1 s of wall time
on one core before the element output was added (``signoff sim signoff/cestra.toml flow --corner
tt``).

=======================  =======  ====================================================
Figure                   Value    Note
=======================  =======  ====================================================
failures                 0        62,168 checks
unknowns                 0        105 checks of 12 output bits
setup_slack_ns           6.057    slow corner, the fast output
hold_slack_ns            0.106    fast corner, reset_sync[0] to reset_sync[1]
violations               0        0 DRC violations after routing, 0 antenna nets
=======================  =======  ====================================================

Before the element output was added, report_checks with -corner on the final database and its
parasitics, with flow/cestra_ctrl.sdc, placed each worst path at the corner named. There, at the
slow corner the hold slack was 0.35 ns and at the fast corner the setup slack 7.28 ns, and the
routed block held 100 cells (46 tap cells, 14 flip-flops, 23 buffers from timing repair, 3 clock
buffers) in 811 um2, at 24 % of the core. The element output adds four flip-flops, and these
figures were not taken again.

Planted fault
-------------

tests/faults/reset_released_asynchronously.patch clears the data and settings registers from the
rst_n pin instead of from the synchroniser. The registers then load on the first rising edge after
release instead of the third, and the testbench counts 1,166 failures on a copy with the patch
applied (``signoff sim signoff/cestra.toml logic --corner tt``), while the reset test still
counts no unknowns. Its [[fault]] entry expects logic_failures to fail.

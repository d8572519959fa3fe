Flash, DAC and bias generator
=============================

Design
------

Each input pin carries its own res_high_po_1p41 string of six 6.25 kohm units, fed at the top by
a self-cascoded pfet_01v8_lvt source and at the bottom by a matching nfet_01v8 sink, both
mirrored from the 10 uA that cestra_bias delivers. The pin sits at the middle of its string, so
comparator k compares vinp - a(k) with vinn + a(k) and the thresholds follow the pins' own common
mode. The outer comparators take the string ends (three units from the pin). The inner ones take
the taps one unit from the pin through a further 102 um of the same resistor, so that all four
reach their comparators with the same delay from the pins.

The comparator is a StrongARM latch with one nfet_01v8 input pair (6/0.25) and an SR latch.
Each input also drives a cancellation device whose source and drain sit on the clock, so a
comparator far from its threshold no longer draws more gate charge from one input than from the
other at the clock edge. The decisions are retimed by sky130_fd_sc_hd__dfxtp_1, and each DAC
switch gate is driven by a nor2_2 that also waits for its partner's gate, so every unit makes
before it breaks on both edges.

The DAC has four cascoded pfet_01v8 unit sources of 31.25 uA (100/5 each), lvt steering switches
and matched cascoded sinks of 62.5 uA a side. The bias generator is a current-mode bandgap with
one amplifier loop, whose output current times a res_high_po resistance is flat over
temperature.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Testbench
     - Circuit and stimulus
     - Prints
   * - benches/comparator.sp
     - cestra_flash with cestra_bias, pins driven through 50 ohm at the input common mode cm
       (default 0.90 V). Static thresholds by Newton steps on the comparator inputs, delay at
       +-10 mV around each threshold, then a -1 dBFS tone at clock x 25/128 phased so that each
       threshold is crossed rising and falling at the second clock edge
     - delay_ns, threshold_error_mv, dynamic_threshold_error_mv, common_delay_ns,
       pin_current_ua
   * - benches/dac_switching.sp
     - cestra_flash driving cestra_dac, bias from cestra_bias, summing nodes held at
       (2 cm + vdd/2)/3 through 200 ohm with 1 pF, every code bit toggling every second period
     - pc_jump_rise_mv, pc_jump_fall_mv, overlap_rise_ps, overlap_fall_ps
   * - benches/dac_headroom.sp
     - cestra_dac and cestra_bias, summing nodes at (2 cm + vdd/2)/3, operating point
     - headroom_mv (worst vds - vdsat of every device that must stay saturated, switches left
       out), and each device's margin as text
   * - benches/flash_mismatch.sp
     - cestra_flash and cestra_bias, one mismatch sample, thresholds by Newton steps
     - thresholdK_error_mv, thresholdK_residual_mv (after the common scale), scale_error_pct
   * - benches/dac_mismatch.sp
     - cestra_dac and cestra_bias, one mismatch sample, each unit moved alone from sp to sn
     - unitK_ua, unitK_error_pct (deviation from the four units' mean, times sqrt(4/3))

The dynamic threshold error is the worst deviation of any of the eight crossings from its ideal
level after the input is delayed by one common delay, fitted by least squares over the eight,
because a delay common to all four thresholds is absorbed by the trim search's measured path
delay. It includes the static error.

Results
-------

Every figure below comes from the schematic (no layout is extracted), run by ngspice 45 through
the project's corner headers. The limits are the specification's 1.5 ns and 8 mV and the
architecture's budgets (10 mV threshold error, 0.5 uA pin current, 0.3 % unit mismatch).

RESULTS_PLACEHOLDER

Crossed corners
===============

Written by ``make crossings`` (tools/crossings.py), which runs each block's shortest bench at
the crossed corners of tools/crossings.toml with ``signoff sim``, outside CI, with the amplifier
extracted from its layout and every other block as its schematic. The corners are
ss_cold_rclow, ss_hot_rclow, ff_hot_lowv, ff_hot_lowv_rchigh, ff_cold_rchigh, sf_cold, fs_cold. The comparator and loop benches run in fast mode
only, at each input common mode that their rows hold. Every row that a bench holds is printed
as signoff printed it, met or not, after the bench's figures at every corner. The delay
line's trim search at the same corners is recorded in doc/trim_grid.rst.

bias
----

::

    bias ss_cold_rclow ramp=1u: iref_ua=19.079, final_ua=19.079, settle_us=0.63262, fc_bias_hz=9.2918e+05, phase_bias=-116.7, pm_deg=63.3
    bias ss_cold_rclow ramp=1m: iref_ua=19.079, final_ua=19.079, settle_us=0, fc_bias_hz=9.2918e+05, phase_bias=-116.7, pm_deg=63.3
    bias ss_hot_rclow ramp=1u: iref_ua=17.863, final_ua=17.863, settle_us=0.75757, fc_bias_hz=4.9274e+05, phase_bias=-109.53, pm_deg=70.471
    bias ss_hot_rclow ramp=1m: iref_ua=17.863, final_ua=17.863, settle_us=0, fc_bias_hz=4.9274e+05, phase_bias=-109.53, pm_deg=70.471
    bias ff_hot_lowv ramp=1u: iref_ua=17.251, final_ua=17.251, settle_us=0.70822, fc_bias_hz=4.6162e+05, phase_bias=-109.16, pm_deg=70.836
    bias ff_hot_lowv ramp=1m: iref_ua=17.251, final_ua=17.251, settle_us=0, fc_bias_hz=4.6162e+05, phase_bias=-109.16, pm_deg=70.836
    bias ff_hot_lowv_rchigh ramp=1u: iref_ua=12.924, final_ua=12.924, settle_us=0.86782, fc_bias_hz=3.8577e+05, phase_bias=-109.6, pm_deg=70.399
    bias ff_hot_lowv_rchigh ramp=1m: iref_ua=12.924, final_ua=12.924, settle_us=0, fc_bias_hz=3.8577e+05, phase_bias=-109.6, pm_deg=70.399
    bias ff_cold_rchigh ramp=1u: iref_ua=13.812, final_ua=13.812, settle_us=0.70927, fc_bias_hz=7.336e+05, phase_bias=-117.12, pm_deg=62.877
    bias ff_cold_rchigh ramp=1m: iref_ua=13.812, final_ua=13.812, settle_us=0, fc_bias_hz=7.336e+05, phase_bias=-117.12, pm_deg=62.877
    bias sf_cold ramp=1u: iref_ua=15.975, final_ua=15.975, settle_us=0.74392, fc_bias_hz=8.5417e+05, phase_bias=-117.5, pm_deg=62.499
    bias sf_cold ramp=1m: iref_ua=15.975, final_ua=15.975, settle_us=0, fc_bias_hz=8.5417e+05, phase_bias=-117.5, pm_deg=62.499
    bias fs_cold ramp=1u: iref_ua=15.991, final_ua=15.991, settle_us=0.73552, fc_bias_hz=7.6266e+05, phase_bias=-116.33, pm_deg=63.669
    bias fs_cold ramp=1m: iref_ua=15.991, final_ua=15.991, settle_us=0, fc_bias_hz=7.6266e+05, phase_bias=-116.33, pm_deg=63.669
    row bias_startup, met on the schematic: 0.867825 us (at most 10) at ff_hot_lowv_rchigh ramp=1u; 14 values from 0 to 0.86782
    row bias_pm, met on the schematic: 62.4993 deg (at least 45) at sf_cold ramp=1u; 7 values from 62.499 to 70.836

comparator
----------

::

    comparator ss_cold_rclow fast=1.0: edgevalue=1.5403e-08, pinvalue=-0.37548..0.37548, tapvalue=-0.057175..0.057194, delay_ns=0.53131, threshold_error_mv=1.0478, pin_current_ua=0.21678, dynamic_threshold_error_mv=1.3413, common_delay_ns=1.0398
    comparator ss_hot_rclow fast=1.0: edgevalue=1.5376e-08, pinvalue=-0.37536..0.37536, tapvalue=-0.059024..0.059024, delay_ns=0.46198, threshold_error_mv=2.826, pin_current_ua=0.16873, dynamic_threshold_error_mv=6.6873, common_delay_ns=1.0625
    comparator ff_hot_lowv fast=1.0: edgevalue=1.5287e-08, pinvalue=-0.37533..0.37533, tapvalue=-0.056459..0.056459, delay_ns=0.32866, threshold_error_mv=3.5832, pin_current_ua=0.20046, dynamic_threshold_error_mv=1.4587, common_delay_ns=1.0531
    comparator ff_hot_lowv_rchigh fast=1.0: edgevalue=1.5288e-08, pinvalue=-0.37528..0.37528, tapvalue=-0.084451..0.084452, delay_ns=0.32347, threshold_error_mv=3.2894, pin_current_ua=0.19658, dynamic_threshold_error_mv=2.7698, common_delay_ns=1.5289
    comparator ff_cold_rchigh fast=1.0: edgevalue=1.5251e-08, pinvalue=-0.37535..0.37535, tapvalue=-0.084659..0.084659, delay_ns=0.26285, threshold_error_mv=3.9679, pin_current_ua=0.16, dynamic_threshold_error_mv=4.0977, common_delay_ns=1.5297
    comparator sf_cold fast=1.0: edgevalue=1.5363e-08, pinvalue=-0.3754..0.3754, tapvalue=-0.067885..0.067888, delay_ns=0.38886, threshold_error_mv=4.8144, pin_current_ua=0.20521, dynamic_threshold_error_mv=4.059, common_delay_ns=1.2522
    comparator fs_cold fast=1.0: edgevalue=1.5308e-08, pinvalue=-0.37539..0.37539, tapvalue=-0.070047..0.070047, delay_ns=0.45186, threshold_error_mv=2.419, pin_current_ua=0.10981, dynamic_threshold_error_mv=1.2711, common_delay_ns=1.2776
    comparator ss_cold_rclow cm=0.85 fast=1.0: edgevalue=1.5398e-08, pinvalue=-0.3755..0.3755, tapvalue=-0.058511..0.058511, delay_ns=0.6367, threshold_error_mv=1.0575, pin_current_ua=0.18015, dynamic_threshold_error_mv=1.7896, common_delay_ns=1.056
    comparator ss_cold_rclow cm=0.95 fast=1.0: edgevalue=1.5407e-08, pinvalue=-0.37545..0.37545, tapvalue=-0.055282..0.055282, delay_ns=0.47475, threshold_error_mv=1.0494, pin_current_ua=0.26281, dynamic_threshold_error_mv=1.0198, common_delay_ns=1.014
    comparator ss_hot_rclow cm=0.85 fast=1.0: edgevalue=1.5374e-08, pinvalue=-0.37539..0.37539, tapvalue=-0.059836..0.059836, delay_ns=0.49907, threshold_error_mv=2.8468, pin_current_ua=0.10713, dynamic_threshold_error_mv=6.3789, common_delay_ns=1.0726
    comparator ss_hot_rclow cm=0.95 fast=1.0: edgevalue=1.5379e-08, pinvalue=-0.37532..0.37532, tapvalue=-0.058374..0.058374, delay_ns=0.4275, threshold_error_mv=2.8011, pin_current_ua=0.27974, dynamic_threshold_error_mv=6.9621, common_delay_ns=1.0538
    comparator ff_hot_lowv cm=0.85 fast=1.0: edgevalue=1.5285e-08, pinvalue=-0.37536..0.37536, tapvalue=-0.057105..0.057105, delay_ns=0.35187, threshold_error_mv=3.5969, pin_current_ua=0.22531, dynamic_threshold_error_mv=1.4883, common_delay_ns=1.0629
    comparator ff_hot_lowv cm=0.95 fast=1.0: edgevalue=1.5289e-08, pinvalue=-0.37528..0.37528, tapvalue=-0.056281..0.056281, delay_ns=0.3024, threshold_error_mv=3.5742, pin_current_ua=0.21545, dynamic_threshold_error_mv=1.5777, common_delay_ns=1.0483
    comparator ff_hot_lowv_rchigh cm=0.85 fast=1.0: edgevalue=1.5286e-08, pinvalue=-0.37529..0.37529, tapvalue=-0.085569..0.085569, delay_ns=0.34822, threshold_error_mv=3.3176, pin_current_ua=0.21649, dynamic_threshold_error_mv=2.8868, common_delay_ns=1.5458
    comparator ff_hot_lowv_rchigh cm=0.95 fast=1.0: edgevalue=1.529e-08, pinvalue=-0.37525..0.37525, tapvalue=-0.083858..0.083861, delay_ns=0.29989, threshold_error_mv=3.2656, pin_current_ua=0.17723, dynamic_threshold_error_mv=2.7425, common_delay_ns=1.5166
    comparator ff_cold_rchigh cm=0.85 fast=1.0: edgevalue=1.5248e-08, pinvalue=-0.37536..0.37536, tapvalue=-0.086455..0.086454, delay_ns=0.3084, threshold_error_mv=4.0412, pin_current_ua=0.18205, dynamic_threshold_error_mv=4.9804, common_delay_ns=1.5552
    comparator ff_cold_rchigh cm=0.95 fast=1.0: edgevalue=1.5253e-08, pinvalue=-0.37534..0.37534, tapvalue=-0.082168..0.082168, delay_ns=0.24461, threshold_error_mv=3.9053, pin_current_ua=0.13848, dynamic_threshold_error_mv=3.0467, common_delay_ns=1.4919
    comparator sf_cold cm=0.85 fast=1.0: edgevalue=1.5359e-08, pinvalue=-0.37542..0.37542, tapvalue=-0.069303..0.069255, delay_ns=0.42783, threshold_error_mv=4.8177, pin_current_ua=0.1743, dynamic_threshold_error_mv=4.7534, common_delay_ns=1.2708
    comparator sf_cold cm=0.95 fast=1.0: edgevalue=1.5368e-08, pinvalue=-0.37538..0.37538, tapvalue=-0.065797..0.065829, delay_ns=0.34266, threshold_error_mv=4.8245, pin_current_ua=0.24131, dynamic_threshold_error_mv=3.1483, common_delay_ns=1.2231
    comparator fs_cold cm=0.85 fast=1.0: edgevalue=1.5305e-08, pinvalue=-0.3754..0.37541, tapvalue=-0.07124..0.071244, delay_ns=0.54987, threshold_error_mv=2.4763, pin_current_ua=0.13432, dynamic_threshold_error_mv=1.5745, common_delay_ns=1.2946
    comparator fs_cold cm=0.95 fast=1.0: edgevalue=1.5311e-08, pinvalue=-0.37537..0.37537, tapvalue=-0.068198..0.068198, delay_ns=0.40613, threshold_error_mv=2.3726, pin_current_ua=0.12951, dynamic_threshold_error_mv=0.90317, common_delay_ns=1.2502
    row comparator_delay, met on the schematic: 0.531315 ns (at most 1.5) at ss_cold_rclow fast=1.0; 7 values from 0.26285 to 0.53131
    row comparator_delay_cm_range, met on the schematic: 0.6367 ns (at most 1.5) at ss_cold_rclow cm=0.85 fast=1.0; 14 values from 0.24461 to 0.6367
    row flash_threshold, met on the schematic: 4.8144 mV (at most 10) at sf_cold fast=1.0; 7 values from 1.0478 to 4.8144
    row flash_threshold_dynamic, met on the schematic: 6.68726 mV (at most 10) at ss_hot_rclow fast=1.0; 7 values from 1.2711 to 6.6873
    row flash_threshold_cm_range, met on the schematic: 6.96211 mV (at most 10) at ss_hot_rclow cm=0.95 fast=1.0; 14 values from 0.90317 to 6.9621
    row flash_pin_current, met on the schematic: 0.216776 uA (at most 0.5) at ss_cold_rclow fast=1.0; 7 values from 0.10981 to 0.21678

dac_headroom
------------

::

    dac_headroom ss_cold_rclow cm=0.85: headroom_mv=148.45, common_sp_ua=-1.2127, common_sn_ua=-1.2127
    dac_headroom ss_cold_rclow cm=0.95: headroom_mv=148.45, common_sp_ua=-1.2253, common_sn_ua=-1.2253
    dac_headroom ss_hot_rclow cm=0.85: headroom_mv=138.61, common_sp_ua=0.2812, common_sn_ua=0.2812
    dac_headroom ss_hot_rclow cm=0.95: headroom_mv=137.94, common_sp_ua=0.2564, common_sn_ua=0.2564
    dac_headroom ff_hot_lowv cm=0.85: headroom_mv=148.02, common_sp_ua=0.36018, common_sn_ua=0.36018
    dac_headroom ff_hot_lowv cm=0.95: headroom_mv=145.85, common_sp_ua=0.33689, common_sn_ua=0.33689
    dac_headroom ff_hot_lowv_rchigh cm=0.85: headroom_mv=130.96, common_sp_ua=0.31976, common_sn_ua=0.31976
    dac_headroom ff_hot_lowv_rchigh cm=0.95: headroom_mv=130.96, common_sp_ua=0.30721, common_sn_ua=0.30721
    dac_headroom ff_cold_rchigh cm=0.85: headroom_mv=220.5, common_sp_ua=0.18228, common_sn_ua=0.18228
    dac_headroom ff_cold_rchigh cm=0.95: headroom_mv=218.22, common_sp_ua=0.17402, common_sn_ua=0.17402
    dac_headroom sf_cold cm=0.85: headroom_mv=157.43, common_sp_ua=-1.0408, common_sn_ua=-1.0408
    dac_headroom sf_cold cm=0.95: headroom_mv=157.43, common_sp_ua=-1.0499, common_sn_ua=-1.0499
    dac_headroom fs_cold cm=0.85: headroom_mv=170.99, common_sp_ua=-0.6325, common_sn_ua=-0.6325
    dac_headroom fs_cold cm=0.95: headroom_mv=170.99, common_sp_ua=-0.64366, common_sn_ua=-0.64366
    row dac_headroom, met on the schematic: 130.963 mV (at least 100) at ff_hot_lowv_rchigh cm=0.85; 14 values from 130.96 to 220.5
    row dac_common_current_p, met on the schematic: -1.2253 uA (at least -2, at most 2) at ss_cold_rclow cm=0.95; 14 values from -1.2253 to 0.36018
    row dac_common_current_n, met on the schematic: -1.2253 uA (at least -2, at most 2) at ss_cold_rclow cm=0.95; 14 values from -1.2253 to 0.36018

loop
----

::

    loop ss_cold_rclow fast=1.0: fc_diff_hz=2.945e+07..4.3834e+07, phase_diff=-98.862..-96.836, fc_cm_hz=8.0127e+07..8.0899e+07, phase_cm=-104.81..-104.72, dc_cm_db=30.934..30.934, pm_diff_deg=81.138, pm_cm_deg=75.193, cm_error_mv=4.254
    loop ss_hot_rclow fast=1.0: fc_diff_hz=2.0181e+07..2.9495e+07, phase_diff=-112.79..-109.82, fc_cm_hz=6.5549e+07..6.6278e+07, phase_cm=-110.4..-110.33, dc_cm_db=33.677..33.677, pm_diff_deg=67.214, pm_cm_deg=69.599, cm_error_mv=-5.6089
    loop ff_hot_lowv fast=1.0: fc_diff_hz=1.9244e+07..2.825e+07, phase_diff=-114.01..-110.52, fc_cm_hz=5.9131e+07..5.9785e+07, phase_cm=-111.18..-111.14, dc_cm_db=35.128..35.128, pm_diff_deg=65.993, pm_cm_deg=68.819, cm_error_mv=-7.7506
    loop ff_hot_lowv_rchigh fast=1.0: fc_diff_hz=1.1797e+07..1.7559e+07, phase_diff=-111.56..-107.12, fc_cm_hz=3.7441e+07..3.7783e+07, phase_cm=-105.34..-105.29, dc_cm_db=35.228..35.228, pm_diff_deg=68.439, pm_cm_deg=74.656, cm_error_mv=-10.496
    loop ff_cold_rchigh fast=1.0: fc_diff_hz=1.764e+07..2.696e+07, phase_diff=-96.624..-92.615, fc_cm_hz=4.2569e+07..4.2824e+07, phase_cm=-102.12..-102.1, dc_cm_db=33.227..33.228, pm_diff_deg=83.376, pm_cm_deg=77.882, cm_error_mv=-12.065
    loop sf_cold fast=1.0: fc_diff_hz=2.271e+07..3.4314e+07, phase_diff=-97.179..-94.077, fc_cm_hz=5.3777e+07..5.4049e+07, phase_cm=-106.58..-106.49, dc_cm_db=33.152..33.156, pm_diff_deg=82.821, pm_cm_deg=73.418, cm_error_mv=-7.1978
    loop fs_cold fast=1.0: fc_diff_hz=2.2171e+07..3.3593e+07, phase_diff=-98.003..-94.89, fc_cm_hz=6.2376e+07..6.3206e+07, phase_cm=-99.77..-99.762, dc_cm_db=30.67..30.67, pm_diff_deg=81.997, pm_cm_deg=80.23, cm_error_mv=10.471
    loop ss_cold_rclow cm=0.85 fast=1.0: fc_diff_hz=2.9238e+07..4.35e+07, phase_diff=-99.266..-97.097, fc_cm_hz=8.179e+07..8.2641e+07, phase_cm=-105.32..-105.23, dc_cm_db=28.778..28.778, pm_diff_deg=80.734, pm_cm_deg=74.677, cm_error_mv=0.90156
    loop ss_cold_rclow cm=0.95 fast=1.0: fc_diff_hz=2.9626e+07..4.4115e+07, phase_diff=-98.504..-96.619, fc_cm_hz=7.9128e+07..7.985e+07, phase_cm=-104.53..-104.45, dc_cm_db=32.424..32.424, pm_diff_deg=81.496, pm_cm_deg=75.466, cm_error_mv=6.9739
    loop ss_hot_rclow cm=0.85 fast=1.0: fc_diff_hz=2.0098e+07..2.9366e+07, phase_diff=-112.99..-109.98, fc_cm_hz=6.5932e+07..6.6686e+07, phase_cm=-110.75..-110.65, dc_cm_db=32.23..32.23, pm_diff_deg=67.012, pm_cm_deg=69.247, cm_error_mv=-8.0213
    loop ss_hot_rclow cm=0.95 fast=1.0: fc_diff_hz=2.0254e+07..2.9609e+07, phase_diff=-112.6..-109.68, fc_cm_hz=6.5291e+07..6.6008e+07, phase_cm=-110.16..-110.11, dc_cm_db=34.78..34.78, pm_diff_deg=67.398, pm_cm_deg=69.838, cm_error_mv=-3.5107
    loop ff_hot_lowv cm=0.85 fast=1.0: fc_diff_hz=1.9181e+07..2.8149e+07, phase_diff=-114.16..-110.65, fc_cm_hz=5.9256e+07..5.9929e+07, phase_cm=-111.36..-111.31, dc_cm_db=34.261..34.261, pm_diff_deg=65.841, pm_cm_deg=68.636, cm_error_mv=-9.7674
    loop ff_hot_lowv cm=0.95 fast=1.0: fc_diff_hz=1.9302e+07..2.8346e+07, phase_diff=-113.86..-110.4, fc_cm_hz=5.9038e+07..5.9678e+07, phase_cm=-111.04..-111.02, dc_cm_db=35.829..35.829, pm_diff_deg=66.138, pm_cm_deg=68.96, cm_error_mv=-5.8957
    loop ff_hot_lowv_rchigh cm=0.85 fast=1.0: fc_diff_hz=1.1759e+07..1.7496e+07, phase_diff=-111.71..-107.26, fc_cm_hz=3.7493e+07..3.7843e+07, phase_cm=-105.46..-105.42, dc_cm_db=34.561..34.561, pm_diff_deg=68.287, pm_cm_deg=74.54, cm_error_mv=-12.446
    loop ff_hot_lowv_rchigh cm=0.95 fast=1.0: fc_diff_hz=1.1832e+07..1.7618e+07, phase_diff=-111.42..-106.99, fc_cm_hz=3.7401e+07..3.7738e+07, phase_cm=-105.25..-105.19, dc_cm_db=35.774..35.774, pm_diff_deg=68.585, pm_cm_deg=74.749, cm_error_mv=-8.6711
    loop ff_cold_rchigh cm=0.85 fast=1.0: fc_diff_hz=1.7565e+07..2.682e+07, phase_diff=-96.82..-92.797, fc_cm_hz=4.2641e+07..4.2892e+07, phase_cm=-102.24..-102.23, dc_cm_db=32.574..32.574, pm_diff_deg=83.18, pm_cm_deg=77.756, cm_error_mv=-14.446
    loop ff_cold_rchigh cm=0.95 fast=1.0: fc_diff_hz=1.7716e+07..2.7111e+07, phase_diff=-96.416..-92.412, fc_cm_hz=4.2519e+07..4.2783e+07, phase_cm=-102.03..-102, dc_cm_db=33.743..33.743, pm_diff_deg=83.584, pm_cm_deg=77.973, cm_error_mv=-9.8353
    loop sf_cold cm=0.85 fast=1.0: fc_diff_hz=2.2598e+07..3.4072e+07, phase_diff=-97.446..-94.328, fc_cm_hz=5.4031e+07..5.4207e+07, phase_cm=-106.68..-106.63, dc_cm_db=32.292..32.296, pm_diff_deg=82.554, pm_cm_deg=73.319, cm_error_mv=-9.6387
    loop sf_cold cm=0.95 fast=1.0: fc_diff_hz=2.2817e+07..3.4444e+07, phase_diff=-96.92..-93.964, fc_cm_hz=5.3585e+07..5.3837e+07, phase_cm=-106.52..-106.46, dc_cm_db=33.809..33.809, pm_diff_deg=83.08, pm_cm_deg=73.479, cm_error_mv=-4.9542
    loop fs_cold cm=0.85 fast=1.0: fc_diff_hz=2.2013e+07..3.3328e+07, phase_diff=-98.37..-95.178, fc_cm_hz=6.3596e+07..6.4598e+07, phase_cm=-100.28..-100.22, dc_cm_db=28.518..28.518, pm_diff_deg=81.63, pm_cm_deg=79.717, cm_error_mv=7.0059
    loop fs_cold cm=0.95 fast=1.0: fc_diff_hz=2.2301e+07..3.3824e+07, phase_diff=-97.697..-94.648, fc_cm_hz=6.1646e+07..6.242e+07, phase_cm=-99.521..-99.498, dc_cm_db=32.137..32.137, pm_diff_deg=82.303, pm_cm_deg=80.479, cm_error_mv=13.293
    row pm_fast, met on the schematic: 65.9933 deg (at least 55) at ff_hot_lowv fast=1.0; 7 values from 65.993 to 83.376
    row pm_slow, met on the schematic: 65.9933 deg (at least 55) at ff_hot_lowv fast=1.0; 7 values from 65.993 to 83.376
    row cmfb_pm_fast, met on the schematic: 68.8189 deg (at least 45) at ff_hot_lowv fast=1.0; 7 values from 68.819 to 80.23
    row cmfb_pm_slow, met on the schematic: 68.8189 deg (at least 45) at ff_hot_lowv fast=1.0; 7 values from 68.819 to 80.23
    row pm_cm_range, met on the schematic: 65.841 deg (at least 55) at ff_hot_lowv cm=0.85 fast=1.0; 14 values from 65.841 to 83.584
    row cmfb_pm_cm_range, met on the schematic: 68.6357 deg (at least 45) at ff_hot_lowv cm=0.85 fast=1.0; 14 values from 68.636 to 80.479
    row output_cm, met on the schematic: -12.0646 mV (at least -15, at most 15) at ff_cold_rchigh fast=1.0; 7 values from -12.065 to 10.471
    row output_cm_range, met on the schematic: -14.446 mV (at least -15, at most 15) at ff_cold_rchigh cm=0.85 fast=1.0; 14 values from -14.446 to 13.293

powerup
-------

::

    powerup ss_cold_rclow fast=0.0: powerup_cm_v=0.85447, powerup_ok=1
    powerup ss_cold_rclow fast=1.0: powerup_cm_v=0.85925, powerup_ok=1
    powerup ss_hot_rclow fast=0.0: powerup_cm_v=0.84782, powerup_ok=1
    powerup ss_hot_rclow fast=1.0: powerup_cm_v=0.84939, powerup_ok=1
    powerup ff_hot_lowv fast=0.0: powerup_cm_v=0.84692, powerup_ok=1
    powerup ff_hot_lowv fast=1.0: powerup_cm_v=0.84725, powerup_ok=1
    powerup ff_hot_lowv_rchigh fast=0.0: powerup_cm_v=0.84557, powerup_ok=1
    powerup ff_hot_lowv_rchigh fast=1.0: powerup_cm_v=0.8445, powerup_ok=1
    powerup ff_cold_rchigh fast=0.0: powerup_cm_v=0.93654, powerup_ok=1
    powerup ff_cold_rchigh fast=1.0: powerup_cm_v=0.93294, powerup_ok=1
    powerup sf_cold fast=0.0: powerup_cm_v=0.84836, powerup_ok=1
    powerup sf_cold fast=1.0: powerup_cm_v=0.8478, powerup_ok=1
    powerup fs_cold fast=0.0: powerup_cm_v=0.85907, powerup_ok=1
    powerup fs_cold fast=1.0: powerup_cm_v=0.86547, powerup_ok=1
    row powerup_residue_path, met on the schematic: 1 (at least 1) at ss_cold_rclow fast=0.0; 14 values from 1 to 1

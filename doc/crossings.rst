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

    bias ss_cold_rclow ramp=1u: iref_ua=19.126, final_ua=19.126, settle_us=0, fc_bias_hz=8.5473e+06, phase_bias=-103.8, pm_deg=76.197
    bias ss_cold_rclow ramp=1m: iref_ua=19.126, final_ua=19.126, settle_us=0, fc_bias_hz=8.5473e+06, phase_bias=-103.8, pm_deg=76.197
    bias ss_hot_rclow ramp=1u: iref_ua=17.797, final_ua=17.797, settle_us=0, fc_bias_hz=3.9316e+06, phase_bias=-98.165, pm_deg=81.835
    bias ss_hot_rclow ramp=1m: iref_ua=17.797, final_ua=17.797, settle_us=0, fc_bias_hz=3.9316e+06, phase_bias=-98.165, pm_deg=81.835
    bias ff_hot_lowv ramp=1u: iref_ua=17.14, final_ua=17.14, settle_us=0, fc_bias_hz=3.5556e+06, phase_bias=-97.435, pm_deg=82.565
    bias ff_hot_lowv ramp=1m: iref_ua=17.14, final_ua=17.14, settle_us=0, fc_bias_hz=3.5556e+06, phase_bias=-97.435, pm_deg=82.565
    bias ff_hot_lowv_rchigh ramp=1u: iref_ua=12.857, final_ua=12.857, settle_us=0, fc_bias_hz=2.6413e+06, phase_bias=-96.702, pm_deg=83.298
    bias ff_hot_lowv_rchigh ramp=1m: iref_ua=12.857, final_ua=12.857, settle_us=0, fc_bias_hz=2.6413e+06, phase_bias=-96.702, pm_deg=83.298
    bias ff_cold_rchigh ramp=1u: iref_ua=13.818, final_ua=13.818, settle_us=0, fc_bias_hz=5.7235e+06, phase_bias=-102.22, pm_deg=77.782
    bias ff_cold_rchigh ramp=1m: iref_ua=13.818, final_ua=13.818, settle_us=0, fc_bias_hz=5.7235e+06, phase_bias=-102.22, pm_deg=77.782
    bias sf_cold ramp=1u: iref_ua=16.066, final_ua=16.066, settle_us=0, fc_bias_hz=7.7179e+06, phase_bias=-103.52, pm_deg=76.475
    bias sf_cold ramp=1m: iref_ua=16.066, final_ua=16.066, settle_us=0, fc_bias_hz=7.7179e+06, phase_bias=-103.52, pm_deg=76.475
    bias fs_cold ramp=1u: iref_ua=15.96, final_ua=15.96, settle_us=0, fc_bias_hz=6.0759e+06, phase_bias=-102.29, pm_deg=77.71
    bias fs_cold ramp=1m: iref_ua=15.96, final_ua=15.96, settle_us=0, fc_bias_hz=6.0759e+06, phase_bias=-102.29, pm_deg=77.71
    row bias_startup, met on the schematic: 0 us (at most 10) at ss_cold_rclow ramp=1u; 14 values from 0 to 0
    row bias_pm, met on the schematic: 76.1971 deg (at least 45) at ss_cold_rclow ramp=1u; 7 values from 76.197 to 83.298

comparator
----------

::

    comparator ss_cold_rclow fast=1.0: edgevalue=1.5405e-08, pinvalue=-0.37548..0.37548, tapvalue=-0.057447..0.057447, delay_ns=0.54156, threshold_error_mv=0.48635, pin_current_ua=0.23708, dynamic_threshold_error_mv=2.1454, common_delay_ns=1.0298
    comparator ss_hot_rclow fast=1.0: edgevalue=1.5377e-08, pinvalue=-0.37536..0.37536, tapvalue=-0.057903..0.057903, delay_ns=0.46029, threshold_error_mv=2.3616, pin_current_ua=0.17556, dynamic_threshold_error_mv=5.0335, common_delay_ns=1.0458
    comparator ff_hot_lowv fast=1.0: edgevalue=1.5288e-08, pinvalue=-0.37533..0.37533, tapvalue=-0.055684..0.055684, delay_ns=0.32742, threshold_error_mv=3.3434, pin_current_ua=0.2023, dynamic_threshold_error_mv=2.3057, common_delay_ns=1.0372
    comparator ff_hot_lowv_rchigh fast=1.0: edgevalue=1.5289e-08, pinvalue=-0.37528..0.37528, tapvalue=-0.083779..0.083778, delay_ns=0.32306, threshold_error_mv=2.6192, pin_current_ua=0.19835, dynamic_threshold_error_mv=2.4763, common_delay_ns=1.5131
    comparator ff_cold_rchigh fast=1.0: edgevalue=1.5253e-08, pinvalue=-0.37536..0.37536, tapvalue=-0.085694..0.085694, delay_ns=0.26435, threshold_error_mv=1.2868, pin_current_ua=0.15704, dynamic_threshold_error_mv=4.358, common_delay_ns=1.5249
    comparator sf_cold fast=1.0: edgevalue=1.5364e-08, pinvalue=-0.37541..0.3754, tapvalue=-0.067979..0.067979, delay_ns=0.38862, threshold_error_mv=2.35, pin_current_ua=0.22638, dynamic_threshold_error_mv=2.1417, common_delay_ns=1.2377
    comparator fs_cold fast=1.0: edgevalue=1.5309e-08, pinvalue=-0.37539..0.3754, tapvalue=-0.070671..0.070671, delay_ns=0.46006, threshold_error_mv=0.64625, pin_current_ua=0.10256, dynamic_threshold_error_mv=2.7885, common_delay_ns=1.2727
    comparator ss_cold_rclow cm=0.85 fast=1.0: edgevalue=1.54e-08, pinvalue=-0.3755..0.3755, tapvalue=-0.058473..0.058475, delay_ns=0.64122, threshold_error_mv=0.52638, pin_current_ua=0.19834, dynamic_threshold_error_mv=2.6084, common_delay_ns=1.0404
    comparator ss_cold_rclow cm=0.95 fast=1.0: edgevalue=1.5409e-08, pinvalue=-0.37545..0.37545, tapvalue=-0.055636..0.055636, delay_ns=0.48886, threshold_error_mv=0.43469, pin_current_ua=0.2865, dynamic_threshold_error_mv=1.6488, common_delay_ns=1.0071
    comparator ss_hot_rclow cm=0.85 fast=1.0: edgevalue=1.5374e-08, pinvalue=-0.37539..0.37539, tapvalue=-0.058831..0.05883, delay_ns=0.50257, threshold_error_mv=2.4011, pin_current_ua=0.11328, dynamic_threshold_error_mv=4.7915, common_delay_ns=1.0576
    comparator ss_hot_rclow cm=0.95 fast=1.0: edgevalue=1.538e-08, pinvalue=-0.37533..0.37533, tapvalue=-0.057102..0.057102, delay_ns=0.43316, threshold_error_mv=2.2966, pin_current_ua=0.2869, dynamic_threshold_error_mv=5.1607, common_delay_ns=1.0355
    comparator ff_hot_lowv cm=0.85 fast=1.0: edgevalue=1.5286e-08, pinvalue=-0.37536..0.37536, tapvalue=-0.056438..0.056438, delay_ns=0.35352, threshold_error_mv=3.3267, pin_current_ua=0.22773, dynamic_threshold_error_mv=2.521, common_delay_ns=1.0478
    comparator ff_hot_lowv cm=0.95 fast=1.0: edgevalue=1.529e-08, pinvalue=-0.37529..0.37529, tapvalue=-0.055171..0.055171, delay_ns=0.31025, threshold_error_mv=3.3655, pin_current_ua=0.2175, dynamic_threshold_error_mv=2.7458, common_delay_ns=1.0299
    comparator ff_hot_lowv_rchigh cm=0.85 fast=1.0: edgevalue=1.5287e-08, pinvalue=-0.37529..0.37529, tapvalue=-0.085004..0.085004, delay_ns=0.34814, threshold_error_mv=2.6159, pin_current_ua=0.21876, dynamic_threshold_error_mv=2.7679, common_delay_ns=1.5306
    comparator ff_hot_lowv_rchigh cm=0.95 fast=1.0: edgevalue=1.5291e-08, pinvalue=-0.37526..0.37526, tapvalue=-0.082892..0.082891, delay_ns=0.30717, threshold_error_mv=2.6275, pin_current_ua=0.17847, dynamic_threshold_error_mv=2.0413, common_delay_ns=1.4991
    comparator ff_cold_rchigh cm=0.85 fast=1.0: edgevalue=1.525e-08, pinvalue=-0.37537..0.37537, tapvalue=-0.086992..0.086991, delay_ns=0.30999, threshold_error_mv=1.2971, pin_current_ua=0.17979, dynamic_threshold_error_mv=4.6574, common_delay_ns=1.5417
    comparator ff_cold_rchigh cm=0.95 fast=1.0: edgevalue=1.5255e-08, pinvalue=-0.37534..0.37534, tapvalue=-0.083319..0.083319, delay_ns=0.23912, threshold_error_mv=1.2764, pin_current_ua=0.13479, dynamic_threshold_error_mv=3.8712, common_delay_ns=1.4913
    comparator sf_cold cm=0.85 fast=1.0: edgevalue=1.536e-08, pinvalue=-0.37542..0.37542, tapvalue=-0.069966..0.069964, delay_ns=0.43467, threshold_error_mv=2.3044, pin_current_ua=0.19348, dynamic_threshold_error_mv=2.9962, common_delay_ns=1.265
    comparator sf_cold cm=0.95 fast=1.0: edgevalue=1.5369e-08, pinvalue=-0.37538..0.37538, tapvalue=-0.065621..0.065621, delay_ns=0.36213, threshold_error_mv=2.4093, pin_current_ua=0.26523, dynamic_threshold_error_mv=1.3102, common_delay_ns=1.2039
    comparator fs_cold cm=0.85 fast=1.0: edgevalue=1.5306e-08, pinvalue=-0.37541..0.37541, tapvalue=-0.071617..0.071618, delay_ns=0.55437, threshold_error_mv=0.64838, pin_current_ua=0.12752, dynamic_threshold_error_mv=3.126, common_delay_ns=1.2851
    comparator fs_cold cm=0.95 fast=1.0: edgevalue=1.5312e-08, pinvalue=-0.37538..0.37538, tapvalue=-0.068873..0.068872, delay_ns=0.41669, threshold_error_mv=0.64647, pin_current_ua=0.14839, dynamic_threshold_error_mv=2.2636, common_delay_ns=1.2475
    row comparator_delay, met on the schematic: 0.541559 ns (at most 1.5) at ss_cold_rclow fast=1.0; 7 values from 0.26435 to 0.54156
    row comparator_delay_cm_range, met on the schematic: 0.641222 ns (at most 1.5) at ss_cold_rclow cm=0.85 fast=1.0; 14 values from 0.23912 to 0.64122
    row flash_threshold, met on the schematic: 3.3434 mV (at most 10) at ff_hot_lowv fast=1.0; 7 values from 0.48635 to 3.3434
    row flash_threshold_dynamic, met on the schematic: 5.03349 mV (at most 10) at ss_hot_rclow fast=1.0; 7 values from 2.1417 to 5.0335
    row flash_threshold_cm_range, met on the schematic: 5.16073 mV (at most 10) at ss_hot_rclow cm=0.95 fast=1.0; 14 values from 1.3102 to 5.1607
    row flash_pin_current, met on the schematic: 0.237077 uA (at most 0.5) at ss_cold_rclow fast=1.0; 7 values from 0.10256 to 0.23708

dac_headroom
------------

::

    dac_headroom ss_cold_rclow cm=0.85: headroom_mv=146.24, common_sp_ua=-0.71065, common_sn_ua=-0.71065
    dac_headroom ss_cold_rclow cm=0.95: headroom_mv=146.24, common_sp_ua=-0.72472, common_sn_ua=-0.72472
    dac_headroom ss_hot_rclow cm=0.85: headroom_mv=67.052, common_sp_ua=-0.15585, common_sn_ua=-0.15585
    dac_headroom ss_hot_rclow cm=0.95: headroom_mv=67.052, common_sp_ua=-0.17653, common_sn_ua=-0.17653
    dac_headroom ff_hot_lowv cm=0.85: headroom_mv=132.67, common_sp_ua=0.24285, common_sn_ua=0.24285
    dac_headroom ff_hot_lowv cm=0.95: headroom_mv=72.415, common_sp_ua=0.22301, common_sn_ua=0.22301
    dac_headroom ff_hot_lowv_rchigh cm=0.85: headroom_mv=126.47, common_sp_ua=0.68689, common_sn_ua=0.68689
    dac_headroom ff_hot_lowv_rchigh cm=0.95: headroom_mv=126.47, common_sp_ua=0.67387, common_sn_ua=0.67387
    dac_headroom ff_cold_rchigh cm=0.85: headroom_mv=105.45, common_sp_ua=1.2535, common_sn_ua=1.2535
    dac_headroom ff_cold_rchigh cm=0.95: headroom_mv=105.45, common_sp_ua=1.2411, common_sn_ua=1.2411
    dac_headroom sf_cold cm=0.85: headroom_mv=123.58, common_sp_ua=-0.22768, common_sn_ua=-0.22768
    dac_headroom sf_cold cm=0.95: headroom_mv=123.58, common_sp_ua=-0.24047, common_sn_ua=-0.24047
    dac_headroom fs_cold cm=0.85: headroom_mv=125.46, common_sp_ua=0.19164, common_sn_ua=0.19164
    dac_headroom fs_cold cm=0.95: headroom_mv=125.46, common_sp_ua=0.17824, common_sn_ua=0.17824
    row dac_headroom, missed on the schematic: 67.052 mV (at least 100) at ss_hot_rclow cm=0.85; 14 values from 67.052 to 146.24, 3 outside
    row dac_common_current_p, met on the schematic: 1.25355 uA (at least -2, at most 2) at ff_cold_rchigh cm=0.85; 14 values from -0.72472 to 1.2535
    row dac_common_current_n, met on the schematic: 1.25355 uA (at least -2, at most 2) at ff_cold_rchigh cm=0.85; 14 values from -0.72472 to 1.2535
    dac_headroom: signoff sim failed (exit 1): row dac_common_current_p, met on the schematic: 1.25355 uA (at least -2, at most 2) at ff_cold_rchigh cm=0.85; 14 values from -0.72472 to 1.2535 / row dac_common_current_n, met on the schematic: 1.25355 uA (at least -2, at most 2) at ff_cold_rchigh cm=0.85; 14 values from -0.72472 to 1.2535 / Not a sign-off. Schematic of cestra_bias, sky130_fd_sc_hd__buf_2, cestra_dac; runs in build/signoff/crossings.sim.dac_headroom/spec

loop
----

::

    loop ss_cold_rclow fast=1.0: fc_diff_hz=3.1251e+07..4.5337e+07, phase_diff=-97.017..-95.421, fc_cm_hz=7.2905e+07..7.3524e+07, phase_cm=-102.45..-102.38, dc_cm_db=29.852..29.852, pm_diff_deg=82.983, pm_cm_deg=77.546, cm_error_mv=10.425
    loop ss_hot_rclow fast=1.0: fc_diff_hz=2.115e+07..3.0162e+07, phase_diff=-111.46..-108.79, fc_cm_hz=5.9756e+07..6.0422e+07, phase_cm=-107.34..-107.27, dc_cm_db=32.509..32.509, pm_diff_deg=68.544, pm_cm_deg=72.656, cm_error_mv=-0.34238
    loop ff_hot_lowv fast=1.0: fc_diff_hz=2.0093e+07..2.8788e+07, phase_diff=-112.82..-109.62, fc_cm_hz=5.3526e+07..5.4112e+07, phase_cm=-108.44..-108.4, dc_cm_db=33.991..33.991, pm_diff_deg=67.181, pm_cm_deg=71.56, cm_error_mv=-2.5969
    loop ff_hot_lowv_rchigh fast=1.0: fc_diff_hz=1.2348e+07..1.7917e+07, phase_diff=-110.18..-106.09, fc_cm_hz=3.3657e+07..3.3959e+07, phase_cm=-103.2..-103.17, dc_cm_db=34.089..34.089, pm_diff_deg=69.824, pm_cm_deg=76.799, cm_error_mv=-5.6474
    loop ff_cold_rchigh fast=1.0: fc_diff_hz=1.8684e+07..2.7824e+07, phase_diff=-94.71..-91.192, fc_cm_hz=3.82e+07..3.8419e+07, phase_cm=-100.38..-100.38, dc_cm_db=32.064..32.064, pm_diff_deg=85.29, pm_cm_deg=79.617, cm_error_mv=-7.699
    loop sf_cold fast=1.0: fc_diff_hz=2.4218e+07..3.5576e+07, phase_diff=-95.022..-92.525, fc_cm_hz=4.856e+07..4.872e+07, phase_cm=-104.7..-104.67, dc_cm_db=31.948..31.951, pm_diff_deg=84.978, pm_cm_deg=75.303, cm_error_mv=-2.2817
    loop fs_cold fast=1.0: fc_diff_hz=2.3428e+07..3.4601e+07, phase_diff=-96.274..-93.597, fc_cm_hz=5.6139e+07..5.687e+07, phase_cm=-97.881..-97.859, dc_cm_db=29.697..29.697, pm_diff_deg=83.726, pm_cm_deg=82.118, cm_error_mv=17.485
    loop ss_cold_rclow cm=0.85 fast=1.0: fc_diff_hz=3.1025e+07..4.4972e+07, phase_diff=-97.418..-95.686, fc_cm_hz=7.4435e+07..7.5112e+07, phase_cm=-102.96..-102.88, dc_cm_db=27.75..27.75, pm_diff_deg=82.582, pm_cm_deg=77.041, cm_error_mv=6.6246
    loop ss_cold_rclow cm=0.95 fast=1.0: fc_diff_hz=3.1443e+07..4.5644e+07, phase_diff=-96.662..-95.199, fc_cm_hz=7.1951e+07..7.2556e+07, phase_cm=-102.19..-102.12, dc_cm_db=31.307..31.307, pm_diff_deg=83.338, pm_cm_deg=77.811, cm_error_mv=13.529
    loop ss_hot_rclow cm=0.85 fast=1.0: fc_diff_hz=2.1066e+07..3.0019e+07, phase_diff=-111.65..-108.95, fc_cm_hz=6.0152e+07..6.084e+07, phase_cm=-107.71..-107.61, dc_cm_db=31.061..31.061, pm_diff_deg=68.347, pm_cm_deg=72.292, cm_error_mv=-3.1119
    loop ss_hot_rclow cm=0.95 fast=1.0: fc_diff_hz=2.123e+07..3.0285e+07, phase_diff=-111.27..-108.65, fc_cm_hz=5.9484e+07..6.0134e+07, phase_cm=-107.1..-107.04, dc_cm_db=33.612..33.612, pm_diff_deg=68.728, pm_cm_deg=72.903, cm_error_mv=2.0653
    loop ff_hot_lowv cm=0.85 fast=1.0: fc_diff_hz=2.0025e+07..2.8684e+07, phase_diff=-112.97..-109.75, fc_cm_hz=5.3655e+07..5.4251e+07, phase_cm=-108.63..-108.57, dc_cm_db=33.132..33.132, pm_diff_deg=67.027, pm_cm_deg=71.374, cm_error_mv=-4.9009
    loop ff_hot_lowv cm=0.95 fast=1.0: fc_diff_hz=2.0155e+07..2.8883e+07, phase_diff=-112.67..-109.5, fc_cm_hz=5.3428e+07..5.4007e+07, phase_cm=-108.3..-108.27, dc_cm_db=34.686..34.686, pm_diff_deg=67.326, pm_cm_deg=71.7, cm_error_mv=-0.47672
    loop ff_hot_lowv_rchigh cm=0.85 fast=1.0: fc_diff_hz=1.2307e+07..1.7848e+07, phase_diff=-110.33..-106.23, fc_cm_hz=3.3711e+07..3.4016e+07, phase_cm=-103.32..-103.3, dc_cm_db=33.432..33.432, pm_diff_deg=69.669, pm_cm_deg=76.681, cm_error_mv=-7.8754
    loop ff_hot_lowv_rchigh cm=0.95 fast=1.0: fc_diff_hz=1.2387e+07..1.7981e+07, phase_diff=-110.03..-105.95, fc_cm_hz=3.3614e+07..3.3914e+07, phase_cm=-103.11..-103.07, dc_cm_db=34.627..34.627, pm_diff_deg=69.973, pm_cm_deg=76.892, cm_error_mv=-3.56
    loop ff_cold_rchigh cm=0.85 fast=1.0: fc_diff_hz=1.8596e+07..2.7665e+07, phase_diff=-94.933..-91.407, fc_cm_hz=3.8268e+07..3.8478e+07, phase_cm=-100.51..-100.49, dc_cm_db=31.428..31.428, pm_diff_deg=85.067, pm_cm_deg=79.493, cm_error_mv=-10.429
    loop ff_cold_rchigh cm=0.95 fast=1.0: fc_diff_hz=1.8767e+07..2.7975e+07, phase_diff=-94.497..-90.987, fc_cm_hz=3.8151e+07..3.8379e+07, phase_cm=-100.29..-100.28, dc_cm_db=32.566..32.566, pm_diff_deg=85.503, pm_cm_deg=79.714, cm_error_mv=-5.1401
    loop sf_cold cm=0.85 fast=1.0: fc_diff_hz=2.4083e+07..3.5375e+07, phase_diff=-95.315..-92.726, fc_cm_hz=4.8782e+07..4.8947e+07, phase_cm=-104.8..-104.76, dc_cm_db=31.109..31.11, pm_diff_deg=84.685, pm_cm_deg=75.197, cm_error_mv=-5.1146
    loop sf_cold cm=0.95 fast=1.0: fc_diff_hz=2.4334e+07..3.5778e+07, phase_diff=-94.765..-92.334, fc_cm_hz=4.8364e+07..4.8547e+07, phase_cm=-104.65..-104.63, dc_cm_db=32.593..32.597, pm_diff_deg=85.235, pm_cm_deg=75.347, cm_error_mv=0.33904
    loop fs_cold cm=0.85 fast=1.0: fc_diff_hz=2.3259e+07..3.4325e+07, phase_diff=-96.638..-93.884, fc_cm_hz=5.7261e+07..5.8084e+07, phase_cm=-98.381..-98.308, dc_cm_db=27.646..27.646, pm_diff_deg=83.362, pm_cm_deg=81.619, cm_error_mv=13.613
    loop fs_cold cm=0.95 fast=1.0: fc_diff_hz=2.3567e+07..3.483e+07, phase_diff=-95.972..-93.357, fc_cm_hz=5.5481e+07..5.6129e+07, phase_cm=-97.62..-97.614, dc_cm_db=31.101..31.101, pm_diff_deg=84.028, pm_cm_deg=82.38, cm_error_mv=20.667
    row pm_fast, met on the schematic: 67.1809 deg (at least 55) at ff_hot_lowv fast=1.0; 7 values from 67.181 to 85.29
    row pm_slow, met on the schematic: 67.1809 deg (at least 55) at ff_hot_lowv fast=1.0; 7 values from 67.181 to 85.29
    row cmfb_pm_fast, met on the schematic: 71.5596 deg (at least 45) at ff_hot_lowv fast=1.0; 7 values from 71.56 to 82.118
    row cmfb_pm_slow, met on the schematic: 71.5596 deg (at least 45) at ff_hot_lowv fast=1.0; 7 values from 71.56 to 82.118
    row pm_cm_range, met on the schematic: 67.027 deg (at least 55) at ff_hot_lowv cm=0.85 fast=1.0; 14 values from 67.027 to 85.503
    row cmfb_pm_cm_range, met on the schematic: 71.3745 deg (at least 45) at ff_hot_lowv cm=0.85 fast=1.0; 14 values from 71.374 to 82.38
    row output_cm, missed on the schematic: 17.4851 mV (at least -15, at most 15) at fs_cold fast=1.0; 7 values from -7.699 to 17.485, 1 outside
    row output_cm_range, missed on the schematic: 20.6667 mV (at least -15, at most 15) at fs_cold cm=0.95 fast=1.0; 14 values from -10.429 to 20.667, 1 outside
    loop: signoff sim failed (exit 1): row output_cm, missed on the schematic: 17.4851 mV (at least -15, at most 15) at fs_cold fast=1.0; 7 values from -7.699 to 17.485, 1 outside / row output_cm_range, missed on the schematic: 20.6667 mV (at least -15, at most 15) at fs_cold cm=0.95 fast=1.0; 14 values from -10.429 to 20.667, 1 outside / Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, cestra_bias, cestra_lattice, cestra_dac, sky130_fd_sc_hd__inv_2 and 3 more; runs in build/signoff/crossings.sim.loop/spec

powerup
-------

::

    powerup ss_cold_rclow fast=0.0: powerup_cm_v=0.85772, powerup_ok=1
    powerup ss_cold_rclow fast=1.0: powerup_cm_v=0.86542, powerup_ok=1
    powerup ss_hot_rclow fast=0.0: powerup_cm_v=0.85047, powerup_ok=1
    powerup ss_hot_rclow fast=1.0: powerup_cm_v=0.85466, powerup_ok=1
    powerup ff_hot_lowv fast=0.0: powerup_cm_v=0.84951, powerup_ok=1
    powerup ff_hot_lowv fast=1.0: powerup_cm_v=0.8524, powerup_ok=1
    powerup ff_hot_lowv_rchigh fast=0.0: powerup_cm_v=0.84801, powerup_ok=1
    powerup ff_hot_lowv_rchigh fast=1.0: powerup_cm_v=0.84935, powerup_ok=1
    powerup ff_cold_rchigh fast=0.0: powerup_cm_v=0.93876, powerup_ok=1
    powerup ff_cold_rchigh fast=1.0: powerup_cm_v=0.9373, powerup_ok=1
    powerup sf_cold fast=0.0: powerup_cm_v=0.85073, powerup_ok=1
    powerup sf_cold fast=1.0: powerup_cm_v=0.85272, powerup_ok=1
    powerup fs_cold fast=0.0: powerup_cm_v=0.863, powerup_ok=1
    powerup fs_cold fast=1.0: powerup_cm_v=0.87249, powerup_ok=1
    row powerup_residue_path, met on the schematic: 1 (at least 1) at ss_cold_rclow fast=0.0; 14 values from 1 to 1

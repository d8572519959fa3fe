Leakage against the input common mode
=====================================

Written by ``make input-cm`` (tools/input_cm.py), which runs the leakage bench with the
amplifier extracted from its layout and the other blocks as schematics, at the typical
corner in fast mode, with the driver's common mode at each end of its range. The limit is
the specification's 30% of stage-2 full scale.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - leakage_pct
     - trim_code
     - power_mw
     - pin_error_db
     - Result
   * - 0.85
     - 2.119
     - 3
     - 4.112
     - 0.0023497
     - met
   * - 0.95
     - 2.5615
     - 3
     - 4.119
     - 0.002386
     - met

Leakage against the input common mode
=====================================

Written by ``make input-cm`` (tools/input_cm.py), which runs the leakage bench on the
schematic at the typical corner in fast mode, with the driver's common mode at each end of
its range. The limit is the specification's 30% of stage-2 full scale.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - leakage_pct
     - trim_code
     - power_mw
     - pin_error_db
     - Result
   * - 0.85
     - 3.0686
     - 3
     - 4.129
     - 0.0043985
     - met
   * - 0.95
     - 3.5487
     - 3
     - 4.132
     - 0.0043484
     - met

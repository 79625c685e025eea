Cancellation at the crossed corners
===================================

Written by tools/records.py (make crossed-cancel); edit that, not this file.

The cancel bench, the vector modulator's own, runs once at each crossed
corner with the SI at 0 degrees and no mismatch sample.  The
rows cancellation, function and agreement judge its figures there as at
the sign-off's corners.  Every figure is from the schematic, on commit b80f3ad.

ss_high_supply: ss transistors, 1.89 V, -40 C, resistors and capacitors high
----------------------------------------------------------------------------

The bench runs at -40 C and printed:

::

   cancel_db = 34.5945
   first_cancel_db = 34.5945
   model_error_db = 0.987527
   predicted_db = 35.582
   code_a = -20
   code_b = -1
   first_code_a = -20
   first_code_b = -1
   si_phase_deg = 0
   cpu_s = 1482.25

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Model against transistors, cancellation depth
     - at most 2
     - 0.98753
     - dB
     - ss_high_supply temp=-40.0
     - 0.98753
     - 0.98753
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 34.594
     - dB
     - ss_high_supply temp=-40.0
     - 34.594
     - 34.594
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 34.594
     - dB
     - ss_high_supply temp=-40.0
     - 34.594
     - 34.594
     - met on the schematic

ff_low_supply: ff transistors, 1.71 V, 85 C, resistors and capacitors low
-------------------------------------------------------------------------

The bench runs at 85 C and printed:

::

   cancel_db = 30.5746
   first_cancel_db = 30.5746
   model_error_db = 0.571925
   predicted_db = 31.1465
   code_a = -16
   code_b = -1
   first_code_a = -16
   first_code_b = -1
   si_phase_deg = 0
   cpu_s = 1316.5

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Model against transistors, cancellation depth
     - at most 2
     - 0.57193
     - dB
     - ff_low_supply temp=85.0
     - 0.57193
     - 0.57193
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 30.575
     - dB
     - ff_low_supply temp=85.0
     - 30.575
     - 30.575
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 30.575
     - dB
     - ff_low_supply temp=85.0
     - 30.575
     - 30.575
     - met on the schematic

ss_low_passives: ss transistors, 1.71 V, -40 C, resistors and capacitors low
----------------------------------------------------------------------------

The bench runs at -40 C and printed:

::

   cancel_db = 29.59
   first_cancel_db = 29.59
   model_error_db = 0.551984
   predicted_db = 30.142
   code_a = -14
   code_b = -1
   first_code_a = -14
   first_code_b = -1
   si_phase_deg = 0
   cpu_s = 1545.41

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Model against transistors, cancellation depth
     - at most 2
     - 0.55198
     - dB
     - ss_low_passives temp=-40.0
     - 0.55198
     - 0.55198
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 29.59
     - dB
     - ss_low_passives temp=-40.0
     - 29.59
     - 29.59
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 29.59
     - dB
     - ss_low_passives temp=-40.0
     - 29.59
     - 29.59
     - met on the schematic

ff_high_passives: ff transistors, 1.89 V, 85 C, resistors and capacitors high
-----------------------------------------------------------------------------

The bench runs at 85 C and printed:

::

   cancel_db = 34.5098
   first_cancel_db = 28.9007
   model_error_db = 4.77642
   predicted_db = 33.6772
   code_a = -23
   code_b = -1
   first_code_a = -23
   first_code_b = 0
   si_phase_deg = 0
   cpu_s = 1754.96

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Model against transistors, cancellation depth
     - at most 2
     - 4.7764
     - dB
     - ff_high_passives temp=85.0
     - 4.7764
     - 4.7764
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 34.51
     - dB
     - ff_high_passives temp=85.0
     - 34.51
     - 34.51
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 34.51
     - dB
     - ff_high_passives temp=85.0
     - 34.51
     - 34.51
     - met on the schematic

Cancellation at the crossed corners
===================================

Written by tools/records.py (make crossed-cancel); edit that, not this file.

The cancel bench, the vector modulator's own, runs once at each crossed
corner with the SI at 0 degrees and no mismatch sample.  The
rows cancellation, function and agreement judge its figures there as at
the sign-off's corners.  The bench uses the extracted I path with the
vector modulator and the bias from their schematics, which the status
column calls "on the schematic".  The runs started on commit bc8fcb6.

ss_high_supply: ss transistors, 1.89 V, -40 C, resistors and capacitors high
----------------------------------------------------------------------------

The bench runs at -40 C and printed:

::

   cancel_db = 36.747
   first_cancel_db = 36.747
   model_error_db = 0.56068
   predicted_db = 36.1864
   quantization_limit_db = 29.6942
   droop_abs = 0
   code_a = -21
   code_b = 5
   first_code_a = -21
   first_code_b = 5
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2035.16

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
     - 0.56068
     - dB
     - ss_high_supply si_phase=0.0 temp=-40.0
     - 0.56068
     - 0.56068
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 36.747
     - dB
     - ss_high_supply si_phase=0.0 temp=-40.0
     - 36.747
     - 36.747
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 36.747
     - dB
     - ss_high_supply si_phase=0.0 temp=-40.0
     - 36.747
     - 36.747
     - met on the schematic

ff_low_supply: ff transistors, 1.71 V, 85 C, resistors and capacitors low
-------------------------------------------------------------------------

The bench runs at 85 C and printed:

::

   cancel_db = 32.4634
   first_cancel_db = 29.8389
   model_error_db = 1.24892
   predicted_db = 31.0878
   quantization_limit_db = 29.2012
   droop_abs = 0.00129881
   code_a = -20
   code_b = 4
   first_code_a = -19
   first_code_b = 4
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2737.02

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
     - 1.2489
     - dB
     - ff_low_supply si_phase=0.0 temp=85.0
     - 1.2489
     - 1.2489
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 32.463
     - dB
     - ff_low_supply si_phase=0.0 temp=85.0
     - 32.463
     - 32.463
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 32.463
     - dB
     - ff_low_supply si_phase=0.0 temp=85.0
     - 32.463
     - 32.463
     - met on the schematic

ss_low_passives: ss transistors, 1.71 V, -40 C, resistors and capacitors low
----------------------------------------------------------------------------

The bench runs at -40 C and printed:

::

   cancel_db = 43.6593
   first_cancel_db = 43.6593
   model_error_db = 9.33995
   predicted_db = 34.3194
   quantization_limit_db = 28.8762
   droop_abs = 0
   code_a = -19
   code_b = 5
   first_code_a = -19
   first_code_b = 5
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2039.16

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
     - 9.3399
     - dB
     - ss_low_passives si_phase=0.0 temp=-40.0
     - 9.3399
     - 9.3399
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 43.659
     - dB
     - ss_low_passives si_phase=0.0 temp=-40.0
     - 43.659
     - 43.659
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 43.659
     - dB
     - ss_low_passives si_phase=0.0 temp=-40.0
     - 43.659
     - 43.659
     - met on the schematic

ff_high_passives: ff transistors, 1.89 V, 85 C, resistors and capacitors high
-----------------------------------------------------------------------------

The bench runs at 85 C and printed:

::

   cancel_db = 35.3259
   first_cancel_db = 35.3259
   model_error_db = 0.5458
   predicted_db = 34.7801
   quantization_limit_db = 29.6095
   droop_abs = 0
   code_a = -21
   code_b = 4
   first_code_a = -21
   first_code_b = 4
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2311.55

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
     - 0.5458
     - dB
     - ff_high_passives si_phase=0.0 temp=85.0
     - 0.5458
     - 0.5458
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 35.326
     - dB
     - ff_high_passives si_phase=0.0 temp=85.0
     - 35.326
     - 35.326
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 35.326
     - dB
     - ff_high_passives si_phase=0.0 temp=85.0
     - 35.326
     - 35.326
     - met on the schematic

Rows outside their corners
--------------------------

The sign-off's status column judges every row at a crossed corner.  These
rows missed there, but their limits apply at other corners only, so the
figures are printed for information and are no miss of the specification.

* Model against transistors, cancellation depth read 9.3399 dB at ss_low_passives si_phase=0.0 temp=-40.0, against a limit of at most 2 dB that the specification sets at tt only.

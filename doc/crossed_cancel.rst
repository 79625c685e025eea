Cancellation at the crossed corners
===================================

Written by tools/records.py (make crossed-cancel); edit that, not this file.

The cancel bench, the vector modulator's own, runs once at each crossed
corner with the SI at 0 degrees and no mismatch sample.  The
rows cancellation, function and agreement judge its figures there as at
the sign-off's corners.  The bench uses the extracted I path with the
vector modulator and the bias from their schematics, which the status
column calls "on the schematic".  The runs started on commit 41ca357.

ss_high_supply: ss transistors, 1.89 V, -40 C, resistors and capacitors high
----------------------------------------------------------------------------

The bench runs at -40 C and printed:

::

   cancel_db = 36.9606
   first_cancel_db = 36.9606
   model_error_db = 0.158982
   predicted_db = 37.1196
   compressed_predicted_db = 35.0772
   quantization_limit_db = 29.6942
   compression_db = 0.0334975
   code_compression_db = 0.0326224
   code_a = -21
   code_b = 5
   first_code_a = -21
   first_code_b = 5
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1404.26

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
     - 0.15898
     - dB
     - ss_high_supply si_phase=0.0 temp=-40.0
     - 0.15898
     - 0.15898
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 36.961
     - dB
     - ss_high_supply si_phase=0.0 temp=-40.0
     - 36.961
     - 36.961
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 36.961
     - dB
     - ss_high_supply si_phase=0.0 temp=-40.0
     - 36.961
     - 36.961
     - met on the schematic

ff_low_supply: ff transistors, 1.71 V, 85 C, resistors and capacitors low
-------------------------------------------------------------------------

The bench runs at 85 C and printed:

::

   cancel_db = 32.5266
   first_cancel_db = 32.5266
   model_error_db = 1.00411
   predicted_db = 31.5225
   compressed_predicted_db = 32.8255
   quantization_limit_db = 29.2012
   compression_db = -0.0378025
   code_compression_db = -0.0364522
   code_a = -20
   code_b = 4
   first_code_a = -20
   first_code_b = 4
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1270.01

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
     - 1.0041
     - dB
     - ff_low_supply si_phase=0.0 temp=85.0
     - 1.0041
     - 1.0041
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 32.527
     - dB
     - ff_low_supply si_phase=0.0 temp=85.0
     - 32.527
     - 32.527
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 32.527
     - dB
     - ff_low_supply si_phase=0.0 temp=85.0
     - 32.527
     - 32.527
     - met on the schematic

ss_low_passives: ss transistors, 1.71 V, -40 C, resistors and capacitors low
----------------------------------------------------------------------------

The bench runs at -40 C and printed:

::

   cancel_db = 43.51
   first_cancel_db = 43.51
   model_error_db = 8.0568
   predicted_db = 35.4532
   compressed_predicted_db = 34.6696
   quantization_limit_db = 28.8762
   compression_db = -0.0481887
   code_compression_db = -0.0472172
   code_a = -19
   code_b = 5
   first_code_a = -19
   first_code_b = 5
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1393.48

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
     - 8.0568
     - dB
     - ss_low_passives si_phase=0.0 temp=-40.0
     - 8.0568
     - 8.0568
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 43.51
     - dB
     - ss_low_passives si_phase=0.0 temp=-40.0
     - 43.51
     - 43.51
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 43.51
     - dB
     - ss_low_passives si_phase=0.0 temp=-40.0
     - 43.51
     - 43.51
     - met on the schematic

ff_high_passives: ff transistors, 1.89 V, 85 C, resistors and capacitors high
-----------------------------------------------------------------------------

The bench runs at 85 C and printed:

::

   cancel_db = 35.3792
   first_cancel_db = 35.3792
   model_error_db = 1.18482
   predicted_db = 34.1944
   compressed_predicted_db = 34.6396
   quantization_limit_db = 29.6095
   compression_db = 0.00435047
   code_compression_db = 0.0041914
   code_a = -21
   code_b = 4
   first_code_a = -21
   first_code_b = 4
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1288.14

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
     - 1.1848
     - dB
     - ff_high_passives si_phase=0.0 temp=85.0
     - 1.1848
     - 1.1848
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 35.379
     - dB
     - ff_high_passives si_phase=0.0 temp=85.0
     - 35.379
     - 35.379
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 35.379
     - dB
     - ff_high_passives si_phase=0.0 temp=85.0
     - 35.379
     - 35.379
     - met on the schematic

Rows outside their corners
--------------------------

The sign-off's status column judges every row at a crossed corner.  These
rows missed there, but their limits apply at other corners only, so the
figures are printed for information and are no miss of the specification.

* Model against transistors, cancellation depth read 8.0568 dB at ss_low_passives si_phase=0.0 temp=-40.0, against a limit of at most 2 dB that the specification sets at tt only.

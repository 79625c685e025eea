Chosen codes at two SI phases
=============================

Written by tools/records.py (make r1) on commit 4baac2d.  That target was
replaced by make corners-cancel (doc/corners_cancel.rst), and this record
is kept as it was written because other documents cite it.

The unit resistance of the DACs is set from the SI current at tt, so a
-18 dBm SI must need a code magnitude of 27 or less on each axis at tt
and at ss 85 C, with the SI at 0 and at 45 degrees from lo0's pulse
centre.  Every figure is from the schematic, on commit 4baac2d, with
no mismatch sample.

tt 27 C, SI at 0 degrees
------------------------

The cancel bench printed:

::

   cancel_db = 33.3609
   first_cancel_db = 33.3609
   model_error_db = 3.52506
   predicted_db = 29.8358
   code_a = -18
   code_b = -1
   first_code_a = -18
   first_code_b = -1
   si_phase_deg = 0
   cpu_s = 1460.61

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
     - 3.5251
     - dB
     - tt temp=27.0
     - 3.5251
     - 3.5251
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 33.361
     - dB
     - tt temp=27.0
     - 33.361
     - 33.361
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 33.361
     - dB
     - tt temp=27.0
     - 33.361
     - 33.361
     - met on the schematic

tt 27 C, SI at 45 degrees
-------------------------

The cancel bench printed:

::

   cancel_db = 36.4102
   first_cancel_db = 34.7639
   model_error_db = 2.28089
   predicted_db = 37.0448
   code_a = -19
   code_b = 20
   first_code_a = -18
   first_code_b = 20
   si_phase_deg = 45
   cpu_s = 2030.17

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
     - 2.2809
     - dB
     - tt temp=27.0
     - 2.2809
     - 2.2809
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 36.41
     - dB
     - tt temp=27.0
     - 36.41
     - 36.41
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 36.41
     - dB
     - tt temp=27.0
     - 36.41
     - 36.41
     - met on the schematic

ss 85 C, SI at 0 degrees
------------------------

The cancel bench printed:

::

   cancel_db = 40.955
   first_cancel_db = 30.2629
   model_error_db = 0.856443
   predicted_db = 31.1193
   code_a = -19
   code_b = -1
   first_code_a = -18
   first_code_b = -1
   si_phase_deg = 0
   cpu_s = 1973.7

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
     - 0.85644
     - dB
     - ss temp=85.0
     - 0.85644
     - 0.85644
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 40.955
     - dB
     - ss temp=85.0
     - 40.955
     - 40.955
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 40.955
     - dB
     - ss temp=85.0
     - 40.955
     - 40.955
     - met on the schematic

ss 85 C, SI at 45 degrees
-------------------------

The cancel bench printed:

::

   cancel_db = 11.566
   first_cancel_db = 15.2776
   model_error_db = 8.5907
   predicted_db = 23.8683
   code_a = -11
   code_b = 17
   first_code_a = -29
   first_code_b = 25
   si_phase_deg = 45
   cpu_s = 1956.5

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
     - 8.5907
     - dB
     - ss temp=85.0
     - 8.5907
     - 8.5907
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 11.566
     - dB
     - ss temp=85.0
     - 11.566
     - 11.566
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 11.566
     - dB
     - ss temp=85.0
     - 11.566
     - 11.566
     - missed on the schematic

Chosen codes at two SI phases
=============================

Written by tools/records.py (make r1); edit that, not this file.

The unit resistance of the DACs is set from the SI current at tt, so a
-18 dBm SI must need a code magnitude of 27 or less on each axis at tt
and at ss 85 C, with the SI at 0 and at 45 degrees from lo0's pulse
centre.  Every figure is from the schematic, on commit 33ade01, with
no mismatch sample.

tt 27 C, SI at 0 degrees
------------------------

The cancel bench printed:

::

   cancel_db = 32.8493
   first_cancel_db = 27.2984
   model_error_db = 4.16345
   predicted_db = 31.4619
   code_a = -18
   code_b = -1
   first_code_a = -17
   first_code_b = -1
   si_phase_deg = 0
   cpu_s = 2562.1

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
     - 4.1635
     - dB
     - tt temp=27.0
     - 4.1635
     - 4.1635
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 32.849
     - dB
     - tt temp=27.0
     - 32.849
     - 32.849
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 32.849
     - dB
     - tt temp=27.0
     - 32.849
     - 32.849
     - met on the schematic

tt 27 C, SI at 45 degrees
-------------------------

The cancel bench printed:

::

   cancel_db = 36.9828
   first_cancel_db = 32.4383
   model_error_db = 8.40418
   predicted_db = 40.8425
   code_a = -19
   code_b = 20
   first_code_a = -18
   first_code_b = 19
   si_phase_deg = 45
   cpu_s = 2565.16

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
     - 8.4042
     - dB
     - tt temp=27.0
     - 8.4042
     - 8.4042
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 36.983
     - dB
     - tt temp=27.0
     - 36.983
     - 36.983
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 36.983
     - dB
     - tt temp=27.0
     - 36.983
     - 36.983
     - met on the schematic

ss 85 C, SI at 0 degrees
------------------------

The cancel bench printed:

::

   nothing

No table was written ([Errno 2] No such file or directory: '/work/main/build/r1/ss_85_0/spec/table.md').  The last lines of the run:

::

   no earlier run

ss 85 C, SI at 45 degrees
-------------------------

The cancel bench printed:

::

   nothing

No table was written ([Errno 2] No such file or directory: '/work/main/build/r1/ss_85_45/spec/table.md').  The last lines of the run:

::

   no earlier run

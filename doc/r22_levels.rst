Replica level and VM linearity
==============================

Written by tools/vm_records.py (make r22); edit that, not this file.

The replica alone drives the channel at code (2, 0), once at its band's level and
once 10 dB below, at ss (1.71 V) at -40 and 85 C.  Both runs take reltol 1e-4.
The weight per step must agree within 0.25% between the two levels, and
each VM node may swing at most 200 mV peak about the dump node at the
band's level (swing bench, 100 ns with the replica 10 MHz off the LO, at the
same code).  The bands start
at 0.15 GHz, 0.3 GHz, 0.7 GHz.  Every run simulates
the extracted I path with no mismatch sample, on commit 1c51dee, bf3d7a6.

.. list-table::
   :header-rows: 1

   * - Carrier (GHz)
     - Temperature (C)
     - Level (dBm)
     - Step (mV)
     - Step 10 dB below (mV)
     - Change (%)
     - VM node peak (mV)
     - Dump to virtual ground (mV)
     - Verdict
   * - 0.15
     - -40
     - -6.0
     - 83.159
     - 83.649
     - -0.586
     - 146
     - -3.62
     - missed
   * - 0.15
     - 85
     - -6.0
     - 82.310
     - 82.745
     - -0.526
     - 144
     - -4.49
     - missed
   * - 0.5
     - -40
     - missing
     - missing
     - missing
     - missing
     - missing
     - missing
     - not measured
   * - 0.5
     - 85
     - missing
     - missing
     - missing
     - missing
     - missing
     - missing
     - not measured
   * - 1
     - -40
     - missing
     - missing
     - missing
     - missing
     - missing
     - missing
     - not measured
   * - 1
     - 85
     - missing
     - missing
     - missing
     - missing
     - missing
     - missing
     - not measured

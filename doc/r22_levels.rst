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
the extracted I path with no mismatch sample, on commit a37c686.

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
     - 83.131
     - 83.656
     - -0.628
     - 146
     - -3.62
     - missed
   * - 0.15
     - 85
     - -6.0
     - 82.322
     - 82.745
     - -0.511
     - 144
     - -4.49
     - missed
   * - 0.5
     - -40
     - -6.0
     - 82.630
     - 83.340
     - -0.852
     - 104
     - -3.85
     - missed
   * - 0.5
     - 85
     - -6.0
     - 81.455
     - 82.031
     - -0.703
     - 103
     - -5.23
     - missed
   * - 1
     - -40
     - -6.0
     - 80.820
     - 81.139
     - -0.393
     - 91
     - -4.89
     - missed
   * - 1
     - 85
     - -6.0
     - 78.863
     - 79.061
     - -0.250
     - 90
     - -5.72
     - missed

Gain against a 16-phase sweep
=============================

Written by tools/r8_sweep.py (make r8); edit that, not this file.

The gain bench steps a zero-offset 1 GHz tone through four phases 90
degrees apart and takes the vector difference of opposite steps.  Four
runs whose first phases are 22.5 degrees apart give the gain projected
on 16 phases, and the four-phase figure must match the peak of that
sweep within 0.1 dB.  The peak of a 22.5 degree grid can lie up to
11.25 degrees off the true one, which reads up to 0.17 dB low, so the
amplitude of a sinusoid fitted to the 16 points is given as well.
Schematic, ss, 1.71 V, -40 C, commit b41a68c.

.. list-table::
   :header-rows: 1

   * - Tone phase (degrees)
     - Projected gain (dB)
   * - 0
     - negative
   * - 22.5
     - negative
   * - 45
     - negative
   * - 67.5
     - negative
   * - 90
     - negative
   * - 112.5
     - negative
   * - 135
     - negative
   * - 157.5
     - 11.33
   * - 180
     - 23.36
   * - 202.5
     - 27.02
   * - 225
     - 28.53
   * - 247.5
     - 28.60
   * - 270
     - 27.33
   * - 292.5
     - 24.23
   * - 315
     - 16.65
   * - 337.5
     - negative

.. list-table::
   :header-rows: 1

   * - First phase (degrees)
     - Four-phase gain (dB)
     - Against the sweep's peak (dB)
   * - 0
     - 28.80
     - +0.20
   * - 22.5
     - 28.85
     - +0.26
   * - 45
     - 28.80
     - +0.21
   * - 67.5
     - 28.68
     - +0.08

The sweep peaks at 247.5 degrees with 28.60 dB, and a sinusoid fitted to all 16 phases has an amplitude of 28.78 dB and its peak at 238.8 degrees.

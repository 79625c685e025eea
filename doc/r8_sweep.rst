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
Schematic, ss, 1.71 V, -40 C, commit d56011c.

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
     - 0.16
   * - 180
     - 21.73
   * - 202.5
     - 26.72
   * - 225
     - 28.86
   * - 247.5
     - 29.41
   * - 270
     - 28.62
   * - 292.5
     - 26.13
   * - 315
     - 20.33
   * - 337.5
     - negative

.. list-table::
   :header-rows: 1

   * - First phase (degrees)
     - Four-phase gain (dB)
     - Against the sweep's peak (dB)
   * - 0
     - 29.43
     - +0.03
   * - 22.5
     - 29.45
     - +0.04
   * - 45
     - 29.43
     - +0.02
   * - 67.5
     - 29.41
     - +0.01

The sweep peaks at 247.5 degrees with 29.41 dB, and a sinusoid fitted to all 16 phases has an amplitude of 29.43 dB and its peak at 245.6 degrees.

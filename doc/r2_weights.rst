Replica weights over carrier
============================

Written by tools/vm_records.py (make r2); edit that, not this file.

The replica alone drives the channel at tt, 20 dB below its band's level, at
four codes in each quadrant: (18, 6), (6, 18), (11, 5) and (24, 14) with the
quadrant's signs.  Each quadrant's runs are fitted with the half-axis model
(one complex response per step for each half-axis, and a droop
1/(1 + k s) in the loading s), and the misfit is the norm of what the fit
leaves over the norm of the responses.  A step is given as the magnitude of
the (I, Q) response per step at the band's level, for each half-axis from the
fit (without droop) and for each code as measured, in the order above.  The
target for the misfit
is 0.5%.  Every run simulates the extracted I path with no mismatch
sample (replica bench of benches/records.toml).

With the dump
-------------

.. list-table::
   :header-rows: 1

   * - Carrier (GHz)
     - Quadrant
     - Level (dBm)
     - Misfit (%)
     - abs(k)
     - a+ (mV)
     - a- (mV)
     - b+ (mV)
     - b- (mV)
     - Each code (mV)
     - Misfit target
     - Commit
   * - 0.15
     - 1
     - -6.0
     - 0.185
     - 0.0023
     - 79.22
     -  
     - 70.69
     -  
     - 75.4, 68.9, 75.8, 72.6
     - met
     - 07064ec
   * - 0.5
     - 1
     - -6.0
     - 0.101
     - 0.0013
     - 78.60
     -  
     - 77.64
     -  
     - 77.4, 76.6, 77.7, 76.6
     - met
     - 07064ec
   * - 1
     - 1
     - -6.0
     - 0.077
     - 0.0012
     - 76.78
     -  
     - 76.52
     -  
     - 75.8, 75.6, 76.1, 75.2
     - met
     - 07064ec
   * - 0.15
     - 2
     - -6.0
     - 0.234
     - 0.0021
     -  
     - 69.38
     - 68.76
     -  
     - 68.1, 67.7, 68.3, 67.4
     - met
     - 07064ec
   * - 0.5
     - 2
     - -6.0
     - 0.058
     - 0.0012
     -  
     - 77.26
     - 77.38
     -  
     - 76.2, 76.3, 76.6, 75.6
     - met
     - 07064ec
   * - 1
     - 2
     - -6.0
     - 0.058
     - 0.0012
     -  
     - 76.55
     - 76.59
     -  
     - 75.6, 75.7, 75.9, 75.1
     - met
     - 07064ec
   * - 0.15
     - 3
     - -6.0
     - 0.219
     - 0.0014
     -  
     - 69.11
     -  
     - 75.35
     - 69.0, 74.0, 69.6, 69.6
     - met
     - 07064ec
   * - 0.5
     - 3
     - -6.0
     - 0.075
     - 0.0012
     -  
     - 77.11
     -  
     - 77.83
     - 76.3, 76.8, 76.6, 75.8
     - met
     - 07064ec
   * - 1
     - 3
     - -6.0
     - 0.101
     - 0.0012
     -  
     - 76.60
     -  
     - 76.81
     - 75.6, 75.8, 76.1, 75.1
     - met
     - 07064ec
   * - 0.15
     - 4
     - -6.0
     - 0.145
     - 0.0018
     - 78.82
     -  
     -  
     - 77.35
     - 76.8, 75.7, 77.8, 75.5
     - met
     - 07064ec
   * - 0.5
     - 4
     - -6.0
     - 0.112
     - 0.0013
     - 78.67
     -  
     -  
     - 78.27
     - 77.5, 77.2, 78.0, 76.8
     - met
     - 07064ec
   * - 1
     - 4
     - -6.0
     - 0.081
     - 0.0012
     - 76.67
     -  
     -  
     - 76.60
     - 75.8, 75.7, 76.1, 75.3
     - met
     - 07064ec

Before the dump
---------------

The VM cells of commit f3d1d1e, with the same replica bench and quadrant
1 only.

.. list-table::
   :header-rows: 1

   * - Carrier (GHz)
     - Quadrant
     - Level (dBm)
     - Misfit (%)
     - abs(k)
     - a+ (mV)
     - a- (mV)
     - b+ (mV)
     - b- (mV)
     - Each code (mV)
     - Misfit target
     - Commit
   * - 0.15
     - 1
     - -6.0
     - 0.537
     - 0.0262
     - 109.84
     -  
     - 96.44
     -  
     - 65.4, 58.9, 74.8, 52.2
     - missed
     - 07064ec
   * - 0.5
     - 1
     - -6.0
     - 1.132
     - 0.0482
     - 162.88
     -  
     - 153.78
     -  
     - 75.8, 73.2, 94.6, 58.2
     - missed
     - 07064ec
   * - 1
     - 1
     - -6.0
     - 1.107
     - 0.0878
     - 254.06
     -  
     - 247.07
     -  
     - 82.7, 81.7, 109.8, 60.0
     - missed
     - 07064ec

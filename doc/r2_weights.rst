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
     - 0.184
     - 0.0023
     - 78.92
     -  
     - 70.60
     -  
     - 75.2, 68.8, 75.6, 72.4
     - met
     - bf3d7a6
   * - 0.5
     - 1
     - -6.0
     - 0.612
     - 0.0008
     - 77.47
     -  
     - 77.69
     -  
     - 76.1, 76.3, 77.1, 75.5
     - missed
     - 1c51dee
   * - 1
     - 1
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.15
     - 2
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.5
     - 2
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 1
     - 2
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.15
     - 3
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.5
     - 3
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 1
     - 3
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.15
     - 4
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.5
     - 4
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 1
     - 4
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run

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
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 0.5
     - 1
     - missing
     - missing
     - missing
     -  
     -  
     -  
     -  
     - missing, missing, missing, missing
     - not measured
     - not run
   * - 1
     - 1
     - -6.0
     - 2.372
     - 0.0706
     - 211.39
     -  
     - 204.36
     -  
     - 80.0, 78.1, 103.3, 59.2
     - missed
     - f3d1d1e

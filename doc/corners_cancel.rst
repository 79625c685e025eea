The canceller at slow hot and fast cold
=======================================

Written by tools/records.py (make corners-cancel); edit that, not this file.

The cancel bench runs at slow hot (ss, 1.71 V, 85 C) and fast cold
(ff, 1.89 V, -40 C) at 0.5 GHz with the SI at 45 and 225 degrees, and
in the 0.15 GHz band at ss 1.71 V at -40 C and at 85 C with the SI at
45 degrees.  Slow hot needs the largest code and fast cold the
smallest, so these runs bound the code range of the replica level.
Every run uses the extracted I path with the vector modulator and the bias
from their schematics, which the sign-off's status column calls "on the
schematic", and no mismatch sample.  Each section names the commit that
its run started on.  The figures are as the bench printed them, and the
counts are ngspice's own, read from each transient's log.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Supply (V)
     - Carrier (GHz)
     - SI phase (degrees)
     - cancel_db
     - first_cancel_db
     - predicted_db
     - model_error_db
     - First code
     - Final code
     - cpu_s
     - Accepted time points
   * - ss
     - 85
     - 1.71
     - 0.5
     - 45
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - ss
     - 85
     - 1.71
     - 0.5
     - 225
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - ff
     - -40
     - 1.89
     - 0.5
     - 45
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - ff
     - -40
     - 1.89
     - 0.5
     - 225
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - ss
     - -40
     - 1.71
     - 0.15
     - 45
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - ss
     - 85
     - 1.71
     - 0.15
     - 45
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  

Runs that did not finish
------------------------

These runs printed no figures:

* ss 85 C 1.71 V, 0.5 GHz, SI at 45 degrees (no run folder)
* ss 85 C 1.71 V, 0.5 GHz, SI at 225 degrees (no run folder)
* ff -40 C 1.89 V, 0.5 GHz, SI at 45 degrees (no run folder)
* ff -40 C 1.89 V, 0.5 GHz, SI at 225 degrees (no run folder)
* ss -40 C 1.71 V, 0.15 GHz, SI at 45 degrees (no run folder)
* ss 85 C 1.71 V, 0.15 GHz, SI at 45 degrees (no run folder)

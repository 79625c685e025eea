The noise equivalent against a transient
========================================

Written by tools/records.py (make s4); edit that, not this file.

The nf bench estimates the noise figure on a linear equivalent of the
mixers, and the source's share of its output noise rests on the
conversion gain that the equivalent implies.  The nf bench prints that
gain for each carrier, from rf (eq_gain_1000mhz_db, eq_gain_150mhz_db)
and from rep through the vector modulator at mid code
(eq_rep_gain_1000mhz_db, eq_rep_gain_150mhz_db).  The gain bench
measures the same gains on the whole channel in a transient with the LO
running, with its tone on rf or on rep (port=1), at 1 GHz and at
0.15 GHz with 80 ns steps.  Where the rf path's equivalent gain is
above the transient's, the source's share is overstated by the
difference and the noise figure is optimistic by about as much, so the
last column adds the difference to the noise figure of that carrier.
Where the replica path's equivalent gain is above the transient's, the
replica source's noise is overstated, which makes the noise figure
pessimistic.  Every run uses the extracted I path with the vector
modulator and the bias from their schematics and no mismatch sample, at
each corner's supply and passives, at -40 and 85 C.  The runs started
on commit 3b36f7f.

.. list-table::
   :header-rows: 1

   * - Port
     - Corner
     - Temperature (C)
     - LO (GHz)
     - Transient gain (dB)
     - Equivalent gain (dB)
     - Equivalent minus transient (dB)
     - NF (dB)
     - NF at the transient's gain (dB)
   * - rf
     - tt
     - -40
     - 1
     - 29.02
     - 29.63
     - +0.61
     - 9.63
     - 10.24
   * - rf
     - tt
     - -40
     - 0.15
     - 28.96
     - 29.28
     - +0.32
     - 9.84
     - 10.16
   * - rf
     - tt
     - 85
     - 1
     - 28.58
     - 29.48
     - +0.91
     - 11.36
     - 12.26
   * - rf
     - tt
     - 85
     - 0.15
     - 28.92
     - 29.14
     - +0.22
     - 11.57
     - 11.78
   * - rf
     - ss
     - -40
     - 1
     - 29.48
     - 30.42
     - +0.93
     - 9.73
     - 10.67
   * - rf
     - ss
     - -40
     - 0.15
     - 29.79
     - 30.07
     - +0.28
     - 9.93
     - 10.22
   * - rf
     - ss
     - 85
     - 1
     - 28.74
     - 30.22
     - +1.49
     - 11.37
     - 12.86
   * - rf
     - ss
     - 85
     - 0.15
     - 29.67
     - 29.88
     - +0.21
     - 11.58
     - 11.79
   * - rf
     - ff
     - -40
     - 1
     - 28.02
     - 28.49
     - +0.48
     - 9.79
     - 10.27
   * - rf
     - ff
     - -40
     - 0.15
     - 27.78
     - 28.15
     - +0.37
     - 10.01
     - 10.38
   * - rf
     - ff
     - 85
     - 1
     - 27.74
     - 28.36
     - +0.61
     - 11.69
     - 12.31
   * - rf
     - ff
     - 85
     - 0.15
     - 27.76
     - 28.01
     - +0.26
     - 11.91
     - 12.17
   * - rep
     - tt
     - -40
     - 1
     - 17.96
     - 18.38
     - +0.42
     -  
     -  
   * - rep
     - tt
     - -40
     - 0.15
     - 17.42
     - 18.39
     - +0.96
     -  
     -  
   * - rep
     - tt
     - 85
     - 1
     - 17.82
     - 18.35
     - +0.52
     -  
     -  
   * - rep
     - tt
     - 85
     - 0.15
     - 17.45
     - 18.35
     - +0.90
     -  
     -  
   * - rep
     - ss
     - -40
     - 1
     - 18.40
     - 19.02
     - +0.62
     -  
     -  
   * - rep
     - ss
     - -40
     - 0.15
     - 18.25
     - 19.02
     - +0.77
     -  
     -  
   * - rep
     - ss
     - 85
     - 1
     - 18.25
     - 18.97
     - +0.72
     -  
     -  
   * - rep
     - ss
     - 85
     - 0.15
     - 18.27
     - 18.97
     - +0.71
     -  
     -  
   * - rep
     - ff
     - -40
     - 1
     - 17.14
     - 17.48
     - +0.34
     -  
     -  
   * - rep
     - ff
     - -40
     - 0.15
     - 16.23
     - 17.49
     - +1.26
     -  
     -  
   * - rep
     - ff
     - 85
     - 1
     - 17.04
     - 17.42
     - +0.38
     -  
     -  
   * - rep
     - ff
     - 85
     - 0.15
     - 16.26
     - 17.43
     - +1.17
     -  
     -  

From rf at 1 GHz the equivalent's gain differs from the transient's by +0.48 to +1.49 dB.
From rf at 0.15 GHz the equivalent's gain differs from the transient's by +0.21 to +0.37 dB.
From rep at 1 GHz the equivalent's gain differs from the transient's by +0.34 to +0.72 dB.
From rep at 0.15 GHz the equivalent's gain differs from the transient's by +0.71 to +1.26 dB.
Referred to the transient's gain, the worst noise figure is 12.86 dB, at ss 85 C with a 1 GHz LO.

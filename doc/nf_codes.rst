Noise figure at canceller codes
===============================

Written by tools/vm_records.py (make nf-codes); edit that, not this file.

The nf bench's linear equivalent, with every off slice on the dump node, runs at
mid code, at (19, 19), at (27, 0) and at each code given in NF_CODES (the largest
that the sign-off, carriers and corners-cancel runs picked, and the first codes
of the eight-phase record), at tt, ss and ff, each at -40 and 85 C.  The figure
is the DSB band noise figure from 100 kHz to 5 MHz, the worse of the 0.15 and
1 GHz LO, a .noise estimate with both 50 ohm sources at 290 K.  Every
run simulates the extracted I path, on commit 8caaead.

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - -40 C (dB)
     - 85 C (dB)
     - At most 15 dB
   * - (16, 16)
     - tt
     - 9.84
     - 11.57
     - met
   * - (16, 16)
     - ss
     - 9.94
     - 11.58
     - met
   * - (16, 16)
     - ff
     - 10.01
     - 11.91
     - met
   * - (19, 19)
     - tt
     - 10.33
     - 12.08
     - met
   * - (19, 19)
     - ss
     - 10.42
     - 12.08
     - met
   * - (19, 19)
     - ff
     - 10.52
     - 12.44
     - met
   * - (27, 0)
     - tt
     - 8.70
     - 10.37
     - met
   * - (27, 0)
     - ss
     - 8.85
     - 10.44
     - met
   * - (27, 0)
     - ff
     - 8.79
     - 10.62
     - met
   * - (-10, 18)
     - tt
     - 9.40
     - 11.12
     - met
   * - (-10, 18)
     - ss
     - 9.51
     - 11.14
     - met
   * - (-10, 18)
     - ff
     - 9.55
     - 11.44
     - met
   * - (-12, 17)
     - tt
     - 9.53
     - 11.25
     - met
   * - (-12, 17)
     - ss
     - 9.64
     - 11.27
     - met
   * - (-12, 17)
     - ff
     - 9.69
     - 11.59
     - met
   * - (-15, 17)
     - tt
     - 9.83
     - 11.56
     - met
   * - (-15, 17)
     - ss
     - 9.93
     - 11.58
     - met
   * - (-15, 17)
     - ff
     - 10.01
     - 11.91
     - met
   * - (-19, 3)
     - tt
     - 8.55
     - 10.23
     - met
   * - (-19, 3)
     - ss
     - 8.69
     - 10.29
     - met
   * - (-19, 3)
     - ff
     - 8.66
     - 10.50
     - met
   * - (-15, 23)
     - tt
     - 10.28
     - 12.03
     - met
   * - (-15, 23)
     - ss
     - 10.38
     - 12.03
     - met
   * - (-15, 23)
     - ff
     - 10.47
     - 12.38
     - met
   * - (4, 24)
     - tt
     - 9.11
     - 10.80
     - met
   * - (4, 24)
     - ss
     - 9.23
     - 10.85
     - met
   * - (4, 24)
     - ff
     - 9.23
     - 11.09
     - met
   * - (22, 16)
     - tt
     - 10.30
     - 12.05
     - met
   * - (22, 16)
     - ss
     - 10.40
     - 12.05
     - met
   * - (22, 16)
     - ff
     - 10.49
     - 12.41
     - met
   * - (20, -2)
     - tt
     - 8.49
     - 10.16
     - met
   * - (20, -2)
     - ss
     - 8.63
     - 10.22
     - met
   * - (20, -2)
     - ff
     - 8.59
     - 10.42
     - met
   * - (14, -18)
     - tt
     - 9.82
     - 11.55
     - met
   * - (14, -18)
     - ss
     - 9.92
     - 11.57
     - met
   * - (14, -18)
     - ff
     - 10.00
     - 11.90
     - met
   * - (-2, -17)
     - tt
     - 8.20
     - 9.85
     - met
   * - (-2, -17)
     - ss
     - 8.35
     - 9.92
     - met
   * - (-2, -17)
     - ff
     - 8.29
     - 10.10
     - met
   * - (-19, -13)
     - tt
     - 9.81
     - 11.54
     - met
   * - (-19, -13)
     - ss
     - 9.91
     - 11.55
     - met
   * - (-19, -13)
     - ff
     - 9.98
     - 11.88
     - met

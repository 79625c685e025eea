Noise figure at canceller codes
===============================

Written by tools/vm_records.py (make nf-codes); edit that, not this file.

The nf bench's linear equivalent, with every off slice on the dump node, runs at
mid code, at (19, 19), at (27, 0) and at each code given in NF_CODES (the largest
that a cancel run picked), at tt, ss and ff, each at -40 and 85 C.  The figure is the DSB noise figure from
100 kHz to 5 MHz, the worse of the 0.15 and 1 GHz LO, a .noise estimate.  Every
run simulates the extracted I path, on commit 07064ec.

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - -40 C (dB)
     - 85 C (dB)
     - At most 15 dB
   * - (16, 16)
     - tt
     - 12.86
     - 12.99
     - met
   * - (16, 16)
     - ss
     - 12.92
     - 12.99
     - met
   * - (16, 16)
     - ff
     - 13.11
     - 13.39
     - met
   * - (19, 19)
     - tt
     - 13.45
     - 13.58
     - met
   * - (19, 19)
     - ss
     - 13.51
     - 13.57
     - met
   * - (19, 19)
     - ff
     - 13.72
     - 13.99
     - met
   * - (27, 0)
     - tt
     - 11.43
     - 11.59
     - met
   * - (27, 0)
     - ss
     - 11.55
     - 11.65
     - met
   * - (27, 0)
     - ff
     - 11.60
     - 11.89
     - met
   * - (-10, 18)
     - tt
     - 12.32
     - 12.47
     - met
   * - (-10, 18)
     - ss
     - 12.40
     - 12.47
     - met
   * - (-10, 18)
     - ff
     - 12.56
     - 12.84
     - met
   * - (-12, 17)
     - tt
     - 12.49
     - 12.63
     - met
   * - (-12, 17)
     - ss
     - 12.56
     - 12.63
     - met
   * - (-12, 17)
     - ff
     - 12.73
     - 13.01
     - met
   * - (-15, 17)
     - tt
     - 12.85
     - 12.99
     - met
   * - (-15, 17)
     - ss
     - 12.91
     - 12.98
     - met
   * - (-15, 17)
     - ff
     - 13.11
     - 13.38
     - met

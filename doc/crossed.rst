Crossed corners
===============

Written by tools/records.py (make crossed); edit that, not this file.

The crossed corners take each process with the supply or the passives at
the end that the sign-off's own corners do not pair with it.  Each block's
shortest bench runs once at each: stability and nf for rx_path, startup for
the bias, and gain for the whole channel with the vector modulator at mid
code.  The cancel bench, the vector modulator's own, takes about 23
CPU-minutes a run and has a record of its own (make crossed-cancel).  The
status column is the sign-off's own verdict of each row at that corner.
Every bench uses the extracted I path with the vector modulator and the
bias from their schematics, which that column calls "on the schematic".
The runs started on commit b1589c7.

ss_high_supply: ss transistors, 1.89 V, -40 C, resistors and capacitors high
----------------------------------------------------------------------------

Every bench runs at -40 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Conversion gain, I path, 1 GHz LO, coherent zero-offset tone
     - at least 22
     - 30.151
     - dB
     - ss_high_supply temp=-40.0
     - 30.151
     - 30.151
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 9.5414
     - dB
     - ss_high_supply temp=-40.0
     - 9.5414
     - 9.5414
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 9.5414
     - dB
     - ss_high_supply temp=-40.0
     - 9.5414
     - 9.5414
     - met on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 67.208
     - deg
     - ss_high_supply temp=-40.0
     - 67.208
     - 67.208
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 48.397
     - deg
     - ss_high_supply temp=-40.0
     - 48.397
     - 48.397
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.6031
     - us
     - ss_high_supply temp=-40.0
     - 1.6031
     - 1.6031
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 29.404
     - mW
     - ss_high_supply temp=-40.0
     - 29.404
     - 29.404
     - met on the schematic

ff_low_supply: ff transistors, 1.71 V, 85 C, resistors and capacitors low
-------------------------------------------------------------------------

Every bench runs at 85 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Conversion gain, I path, 1 GHz LO, coherent zero-offset tone
     - at least 22
     - 27.279
     - dB
     - ff_low_supply temp=85.0
     - 27.279
     - 27.279
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.359
     - dB
     - ff_low_supply temp=85.0
     - 12.359
     - 12.359
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.359
     - dB
     - ff_low_supply temp=85.0
     - 12.359
     - 12.359
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 62.821
     - deg
     - ff_low_supply temp=85.0
     - 62.821
     - 62.821
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 52.139
     - deg
     - ff_low_supply temp=85.0
     - 52.139
     - 52.139
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.6434
     - us
     - ff_low_supply temp=85.0
     - 1.6434
     - 1.6434
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 41.102
     - mW
     - ff_low_supply temp=85.0
     - 41.102
     - 41.102
     - missed on the schematic

ss_low_passives: ss transistors, 1.71 V, -40 C, resistors and capacitors low
----------------------------------------------------------------------------

Every bench runs at -40 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Conversion gain, I path, 1 GHz LO, coherent zero-offset tone
     - at least 22
     - 26.985
     - dB
     - ss_low_passives temp=-40.0
     - 26.985
     - 26.985
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 10.363
     - dB
     - ss_low_passives temp=-40.0
     - 10.363
     - 10.363
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 10.363
     - dB
     - ss_low_passives temp=-40.0
     - 10.363
     - 10.363
     - met on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 62.942
     - deg
     - ss_low_passives temp=-40.0
     - 62.942
     - 62.942
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 46.151
     - deg
     - ss_low_passives temp=-40.0
     - 46.151
     - 46.151
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5804
     - us
     - ss_low_passives temp=-40.0
     - 1.5804
     - 1.5804
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 29.42
     - mW
     - ss_low_passives temp=-40.0
     - 29.42
     - 29.42
     - met on the schematic

ff_high_passives: ff transistors, 1.89 V, 85 C, resistors and capacitors high
-----------------------------------------------------------------------------

Every bench runs at 85 C.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Conversion gain, I path, 1 GHz LO, coherent zero-offset tone
     - at least 22
     - 30.284
     - dB
     - ff_high_passives temp=85.0
     - 30.284
     - 30.284
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 11.155
     - dB
     - ff_high_passives temp=85.0
     - 11.155
     - 11.155
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 11.155
     - dB
     - ff_high_passives temp=85.0
     - 11.155
     - 11.155
     - met on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 66.048
     - deg
     - ff_high_passives temp=85.0
     - 66.048
     - 66.048
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 52.961
     - deg
     - ff_high_passives temp=85.0
     - 52.961
     - 52.961
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.8596
     - us
     - ff_high_passives temp=85.0
     - 1.8596
     - 1.8596
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 37.901
     - mW
     - ff_high_passives temp=85.0
     - 37.901
     - 37.901
     - met on the schematic

Rows outside their corners
--------------------------

The sign-off's status column judges every row at a crossed corner.  These
rows missed there, but their limits apply at other corners only, so the
figures are printed for information and are no miss of the specification.

* Power at 1 GHz LO, drivers included read 41.102 mW at ff_low_supply temp=85.0, against a limit of at most 40 mW that the specification sets at tt only.

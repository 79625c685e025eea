Crossed corners
===============

Written by tools/records.py (make crossed); edit that, not this file.

The crossed corners take each process with the supply or the passives at
the end that the sign-off's own corners do not pair with it.  Each block's
shortest bench runs once at each: stability and nf for rx_path, startup for
the bias, and gain for the whole channel with the vector modulator at mid
code.  The cancel bench, the vector modulator's own, takes about 45
CPU-minutes a run and has a record of its own (make crossed-cancel).  The
status column is the sign-off's own verdict of each row at that corner.
Every figure is from the schematic, on commit ec2628c.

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
     - 29.986
     - dB
     - ss_high_supply temp=-40.0
     - 29.986
     - 29.986
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.472
     - dB
     - ss_high_supply temp=-40.0
     - 12.472
     - 12.472
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.472
     - dB
     - ss_high_supply temp=-40.0
     - 12.472
     - 12.472
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 67.161
     - deg
     - ss_high_supply temp=-40.0
     - 67.161
     - 67.161
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 57.782
     - deg
     - ss_high_supply temp=-40.0
     - 57.782
     - 57.782
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.573
     - us
     - ss_high_supply temp=-40.0
     - 1.573
     - 1.573
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 28.146
     - mW
     - ss_high_supply temp=-40.0
     - 28.146
     - 28.146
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
     - 27.398
     - dB
     - ff_low_supply temp=85.0
     - 27.398
     - 27.398
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 13.846
     - dB
     - ff_low_supply temp=85.0
     - 13.846
     - 13.846
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 13.846
     - dB
     - ff_low_supply temp=85.0
     - 13.846
     - 13.846
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 62.301
     - deg
     - ff_low_supply temp=85.0
     - 62.301
     - 62.301
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 60.186
     - deg
     - ff_low_supply temp=85.0
     - 60.186
     - 60.186
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.6157
     - us
     - ff_low_supply temp=85.0
     - 1.6157
     - 1.6157
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 39.997
     - mW
     - ff_low_supply temp=85.0
     - 39.997
     - 39.997
     - met on the schematic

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
     - 26.884
     - dB
     - ss_low_passives temp=-40.0
     - 26.884
     - 26.884
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 13.562
     - dB
     - ss_low_passives temp=-40.0
     - 13.562
     - 13.562
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 13.562
     - dB
     - ss_low_passives temp=-40.0
     - 13.562
     - 13.562
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 62.484
     - deg
     - ss_low_passives temp=-40.0
     - 62.484
     - 62.484
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 56.694
     - deg
     - ss_low_passives temp=-40.0
     - 56.694
     - 56.694
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5598
     - us
     - ss_low_passives temp=-40.0
     - 1.5598
     - 1.5598
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 28.387
     - mW
     - ss_low_passives temp=-40.0
     - 28.387
     - 28.387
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
     - 30.325
     - dB
     - ff_high_passives temp=85.0
     - 30.325
     - 30.325
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.432
     - dB
     - ff_high_passives temp=85.0
     - 12.432
     - 12.432
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.432
     - dB
     - ff_high_passives temp=85.0
     - 12.432
     - 12.432
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 65.854
     - deg
     - ff_high_passives temp=85.0
     - 65.854
     - 65.854
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 60.374
     - deg
     - ff_high_passives temp=85.0
     - 60.374
     - 60.374
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.8296
     - us
     - ff_high_passives temp=85.0
     - 1.8296
     - 1.8296
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 36.477
     - mW
     - ff_high_passives temp=85.0
     - 36.477
     - 36.477
     - met on the schematic

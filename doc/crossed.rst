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
Every figure is from the schematic, on commit f415aa7.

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
     - 30.044
     - dB
     - ss_high_supply temp=-40.0
     - 30.044
     - 30.044
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.843
     - dB
     - ss_high_supply temp=-40.0
     - 12.843
     - 12.843
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.843
     - dB
     - ss_high_supply temp=-40.0
     - 12.843
     - 12.843
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 63.114
     - deg
     - ss_high_supply temp=-40.0
     - 63.114
     - 63.114
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 57.972
     - deg
     - ss_high_supply temp=-40.0
     - 57.972
     - 57.972
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5488
     - us
     - ss_high_supply temp=-40.0
     - 1.5488
     - 1.5488
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 22.566
     - mW
     - ss_high_supply temp=-40.0
     - 22.566
     - 22.566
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
     - 27.425
     - dB
     - ff_low_supply temp=85.0
     - 27.425
     - 27.425
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 14.111
     - dB
     - ff_low_supply temp=85.0
     - 14.111
     - 14.111
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 14.111
     - dB
     - ff_low_supply temp=85.0
     - 14.111
     - 14.111
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 58.579
     - deg
     - ff_low_supply temp=85.0
     - 58.579
     - 58.579
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 60.611
     - deg
     - ff_low_supply temp=85.0
     - 60.611
     - 60.611
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.6661
     - us
     - ff_low_supply temp=85.0
     - 1.6661
     - 1.6661
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 35.133
     - mW
     - ff_low_supply temp=85.0
     - 35.133
     - 35.133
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
     - 26.937
     - dB
     - ss_low_passives temp=-40.0
     - 26.937
     - 26.937
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 13.796
     - dB
     - ss_low_passives temp=-40.0
     - 13.796
     - 13.796
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 13.796
     - dB
     - ss_low_passives temp=-40.0
     - 13.796
     - 13.796
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 58.559
     - deg
     - ss_low_passives temp=-40.0
     - 58.559
     - 58.559
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 56.951
     - deg
     - ss_low_passives temp=-40.0
     - 56.951
     - 56.951
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5331
     - us
     - ss_low_passives temp=-40.0
     - 1.5331
     - 1.5331
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 23.879
     - mW
     - ss_low_passives temp=-40.0
     - 23.879
     - 23.879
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
     - 30.369
     - dB
     - ff_high_passives temp=85.0
     - 30.369
     - 30.369
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.817
     - dB
     - ff_high_passives temp=85.0
     - 12.817
     - 12.817
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.817
     - dB
     - ff_high_passives temp=85.0
     - 12.817
     - 12.817
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 62.056
     - deg
     - ff_high_passives temp=85.0
     - 62.056
     - 62.056
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 60.61
     - deg
     - ff_high_passives temp=85.0
     - 60.61
     - 60.61
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.7241
     - us
     - ff_high_passives temp=85.0
     - 1.7241
     - 1.7241
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 30.436
     - mW
     - ff_high_passives temp=85.0
     - 30.436
     - 30.436
     - met on the schematic

Crossed corners
===============

Written by tools/records.py (make crossed); edit that, not this file.

The crossed corners take each process with the supply or the passives at
the end that the sign-off's own corners do not pair with it.  Each block's
shortest bench runs once at each: stability and nf for rx_path, startup for
the bias, and gain for the whole channel with the vector modulator at mid
code.  The cancel bench, the vector modulator's own, takes about half an
hour a run and was not run at these corners.  The status column is the
sign-off's own verdict of each row at that corner.
Every figure is from the schematic, on commit 3881cd4.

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
     - 29.455
     - dB
     - ss_high_supply temp=-40.0
     - 29.455
     - 29.455
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.846
     - dB
     - ss_high_supply temp=-40.0
     - 12.846
     - 12.846
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.846
     - dB
     - ss_high_supply temp=-40.0
     - 12.846
     - 12.846
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 63.121
     - deg
     - ss_high_supply temp=-40.0
     - 63.121
     - 63.121
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 57.254
     - deg
     - ss_high_supply temp=-40.0
     - 57.254
     - 57.254
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5587
     - us
     - ss_high_supply temp=-40.0
     - 1.5587
     - 1.5587
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 20.369
     - mW
     - ss_high_supply temp=-40.0
     - 20.369
     - 20.369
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
     - 27.378
     - dB
     - ff_low_supply temp=85.0
     - 27.378
     - 27.378
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 14.128
     - dB
     - ff_low_supply temp=85.0
     - 14.128
     - 14.128
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 14.128
     - dB
     - ff_low_supply temp=85.0
     - 14.128
     - 14.128
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 59.009
     - deg
     - ff_low_supply temp=85.0
     - 59.009
     - 59.009
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 58.085
     - deg
     - ff_low_supply temp=85.0
     - 58.085
     - 58.085
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.4612
     - us
     - ff_low_supply temp=85.0
     - 1.4612
     - 1.4612
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 33.446
     - mW
     - ff_low_supply temp=85.0
     - 33.446
     - 33.446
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
     - 27.096
     - dB
     - ss_low_passives temp=-40.0
     - 27.096
     - 27.096
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 13.803
     - dB
     - ss_low_passives temp=-40.0
     - 13.803
     - 13.803
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 13.803
     - dB
     - ss_low_passives temp=-40.0
     - 13.803
     - 13.803
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 58.556
     - deg
     - ss_low_passives temp=-40.0
     - 58.556
     - 58.556
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 52.702
     - deg
     - ss_low_passives temp=-40.0
     - 52.702
     - 52.702
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.4227
     - us
     - ss_low_passives temp=-40.0
     - 1.4227
     - 1.4227
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 22.098
     - mW
     - ss_low_passives temp=-40.0
     - 22.098
     - 22.098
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
     - 29.768
     - dB
     - ff_high_passives temp=85.0
     - 29.768
     - 29.768
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.819
     - dB
     - ff_high_passives temp=85.0
     - 12.819
     - 12.819
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.819
     - dB
     - ff_high_passives temp=85.0
     - 12.819
     - 12.819
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 62.049
     - deg
     - ff_high_passives temp=85.0
     - 62.049
     - 62.049
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 61.239
     - deg
     - ff_high_passives temp=85.0
     - 61.239
     - 61.239
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.4851
     - us
     - ff_high_passives temp=85.0
     - 1.4851
     - 1.4851
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 28.304
     - mW
     - ff_high_passives temp=85.0
     - 28.304
     - 28.304
     - met on the schematic

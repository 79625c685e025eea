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
Every figure is from the schematic, on commit 49bb387.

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
     - 29.429
     - dB
     - ss_high_supply temp=-40.0
     - 29.429
     - 29.429
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.858
     - dB
     - ss_high_supply temp=-40.0
     - 12.858
     - 12.858
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.858
     - dB
     - ss_high_supply temp=-40.0
     - 12.858
     - 12.858
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 63.155
     - deg
     - ss_high_supply temp=-40.0
     - 63.155
     - 63.155
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 62.306
     - deg
     - ss_high_supply temp=-40.0
     - 62.306
     - 62.306
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.3847
     - us
     - ss_high_supply temp=-40.0
     - 1.3847
     - 1.3847
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 20.42
     - mW
     - ss_high_supply temp=-40.0
     - 20.42
     - 20.42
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
     - 27.205
     - dB
     - ff_low_supply temp=85.0
     - 27.205
     - 27.205
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 14.114
     - dB
     - ff_low_supply temp=85.0
     - 14.114
     - 14.114
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 14.114
     - dB
     - ff_low_supply temp=85.0
     - 14.114
     - 14.114
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 57.895
     - deg
     - ff_low_supply temp=85.0
     - 57.895
     - 57.895
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 65.886
     - deg
     - ff_low_supply temp=85.0
     - 65.886
     - 65.886
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5227
     - us
     - ff_low_supply temp=85.0
     - 1.5227
     - 1.5227
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 33.242
     - mW
     - ff_low_supply temp=85.0
     - 33.242
     - 33.242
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
     - 26.89
     - dB
     - ss_low_passives temp=-40.0
     - 26.89
     - 26.89
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - DSB noise figure, stretch
     - at most 12
     -  
     - dB
     -  
     -  
     -  
     - not measured (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 58.624
     - deg
     - ss_low_passives temp=-40.0
     - 58.624
     - 58.624
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 60.624
     - deg
     - ss_low_passives temp=-40.0
     - 60.624
     - 60.624
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.3971
     - us
     - ss_low_passives temp=-40.0
     - 1.3971
     - 1.3971
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 22.141
     - mW
     - ss_low_passives temp=-40.0
     - 22.141
     - 22.141
     - met on the schematic

The sign-off gave these reasons:

::

   row nf, not measured: 1 of 1 runs gave no value: at ss_low_passives temp=-40.0, the post of bench nf exited with 1: nf: virtual ground at 0.068 V, vcm 0.570 V: the operating point is not the running one; see build/crossed/ss_low_passives/spec/nf/ss_low_passives_temp_-40.0/post.log
   row nf_stretch, not measured: 1 of 1 runs gave no value: at ss_low_passives temp=-40.0, the post of bench nf exited with 1: nf: virtual ground at 0.068 V, vcm 0.570 V: the operating point is not the running one; see build/crossed/ss_low_passives/spec/nf/ss_low_passives_temp_-40.0/post.log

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
     - 29.692
     - dB
     - ff_high_passives temp=85.0
     - 29.692
     - 29.692
     - met on the schematic
   * - DSB noise figure, 100 kHz to 5 MHz, canceller at mid code (.noise estimate on the linear equivalent)
     - at most 15
     - 12.857
     - dB
     - ff_high_passives temp=85.0
     - 12.857
     - 12.857
     - met on the schematic
   * - DSB noise figure, stretch
     - at most 12
     - 12.857
     - dB
     - ff_high_passives temp=85.0
     - 12.857
     - 12.857
     - missed on the schematic (stretch)
   * - TIA differential loop phase margin, with mixer and next-stage load
     - at least 55
     - 61.96
     - deg
     - ff_high_passives temp=85.0
     - 61.96
     - 61.96
     - met on the schematic
   * - TIA common-mode feedback loop phase margin
     - at least 45
     - 66.596
     - deg
     - ff_high_passives temp=85.0
     - 66.596
     - 66.596
     - met on the schematic
   * - Bias start-up: time until the bias stays within 2% of its designed value, from the start of a 1 us supply ramp, from the end of a 50 us ramp, and from a zero-state start at full supply (worst)
     - at most 2
     - 1.5823
     - us
     - ff_high_passives temp=85.0
     - 1.5823
     - 1.5823
     - met on the schematic
   * - Power at 1 GHz LO, drivers included
     - at most 40
     - 28.305
     - mW
     - ff_high_passives temp=85.0
     - 28.305
     - 28.305
     - met on the schematic

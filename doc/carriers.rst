The canceller at 0.15 and 1 GHz
===============================

Written by tools/records.py (make carriers); edit that, not this file.

The cancel bench runs at tt (1.8 V, 27 C) at both ends of the carrier
range with the SI at the four diagonal phases, each carrier with its
band's replica level.  Cancellation must reach 24 dB and the first code
must agree with its prediction within 2 dB, as at 0.5 GHz.  These runs
are of the vector modulator with its off slices left open, before the
tap dump.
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
   * - tt
     - 27
     - 1.8
     - 1
     - 45
     - 17.3621
     - 16.2101
     - 28.5508
     - 12.3407
     - (-14, 23)
     - (-6, 17)
     - 2569.82
     - 275853
   * - tt
     - 27
     - 1.8
     - 1
     - 135
     - 12.3052
     - 15.1306
     - 31.5474
     - 16.4168
     - (26, 16)
     - (15, 4)
     - 2542.81
     - 275914
   * - tt
     - 27
     - 1.8
     - 1
     - 225
     - failed
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - tt
     - 27
     - 1.8
     - 1
     - 315
     - did not finish
     -  
     -  
     -  
     -  
     -  
     -  
     -  
   * - tt
     - 27
     - 1.8
     - 0.15
     - 45
     - 39.1289
     - 39.1289
     - 36.6
     - 2.52888
     - (-17, 25)
     - (-17, 25)
     - 665.77
     - 85578
   * - tt
     - 27
     - 1.8
     - 0.15
     - 135
     - 43.8903
     - 31.2467
     - 32.7225
     - 1.47581
     - (24, 23)
     - (25, 23)
     - 774.38
     - 112239
   * - tt
     - 27
     - 1.8
     - 0.15
     - 225
     - 35.6511
     - 35.6511
     - 34.3929
     - 1.25827
     - (15, -14)
     - (15, -14)
     - 494.49
     - 85689
   * - tt
     - 27
     - 1.8
     - 0.15
     - 315
     - 37.9113
     - 24.9002
     - 32.1614
     - 7.26117
     - (-19, -13)
     - (-17, -13)
     - 616.56
     - 100892

The first code missed its prediction by more than 2 dB in 4 of the 6 runs that printed figures:

* tt 27 C 1.8 V, 1 GHz, SI at 45 degrees (12.3407 dB)
* tt 27 C 1.8 V, 1 GHz, SI at 135 degrees (16.4168 dB)
* tt 27 C 1.8 V, 0.15 GHz, SI at 45 degrees (2.52888 dB)
* tt 27 C 1.8 V, 0.15 GHz, SI at 315 degrees (7.26117 dB)

tt 27 C 1.8 V, 1 GHz, SI at 45 degrees
--------------------------------------

Run on commit be36e11 with the extracted I path (build/carriers/tt_27C_1GHz_45deg).  The bench printed:

::

   cancel_db = 17.3621
   first_cancel_db = 16.2101
   model_error_db = 12.3407
   predicted_db = 28.5508
   code_a = -6
   code_b = 17
   first_code_a = -14
   first_code_b = 23
   si_phase_deg = 45
   lo_ghz = 1
   replica_dbm = -6
   cpu_s = 2569.82

The first code measured 16.2101 dB against a prediction of 28.5508 dB, a miss of 12.3407 dB.  The bench's log shows:

::

   cancel: replica fit misfit 1.63e-02, droop k 0.0841-0.0056j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 21596
     - 6073
     - 105267
     - 251
   * - ``replica_-18_6``
     - 21596
     - 5941
     - 104901
     - 235
   * - ``replica_-6_18``
     - 21596
     - 5945
     - 104969
     - 209
   * - ``replica_-1_15``
     - 21596
     - 5938
     - 104888
     - 213
   * - ``si_load``
     - 21596
     - 6056
     - 105124
     - 196
   * - ``full_1``
     - 83967
     - 30909
     - 406684
     - 672
   * - ``full_2``
     - 83906
     - 30709
     - 405800
     - 805
   * - all
     - 275853
     - 91571
     - 1337633
     - 2583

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
   * - Model against transistors, cancellation depth
     - at most 2
     - 12.341
     - dB
     - tt flo=1000000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 12.341
     - 12.341
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 17.362
     - dB
     - tt flo=1000000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 17.362
     - 17.362
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 17.362
     - dB
     - tt flo=1000000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 17.362
     - 17.362
     - missed on the schematic

tt 27 C 1.8 V, 1 GHz, SI at 135 degrees
---------------------------------------

Run on commit be36e11 with the extracted I path (build/carriers/tt_27C_1GHz_135deg).  The bench printed:

::

   cancel_db = 12.3052
   first_cancel_db = 15.1306
   model_error_db = 16.4168
   predicted_db = 31.5474
   code_a = 15
   code_b = 4
   first_code_a = 26
   first_code_b = 16
   si_phase_deg = 135
   lo_ghz = 1
   replica_dbm = -6
   cpu_s = 2542.81

The first code measured 15.1306 dB against a prediction of 31.5474 dB, a miss of 16.4168 dB.  The bench's log shows:

::

   cancel: replica fit misfit 2.02e-02, droop k 0.1599+0.0080j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 21596
     - 6106
     - 105468
     - 204
   * - ``replica_17_6``
     - 21596
     - 5926
     - 104932
     - 190
   * - ``replica_6_17``
     - 21596
     - 5932
     - 104958
     - 154
   * - ``replica_14_1``
     - 21596
     - 5946
     - 104894
     - 198
   * - ``si_load``
     - 21596
     - 5993
     - 105124
     - 189
   * - ``full_1``
     - 83992
     - 30855
     - 406536
     - 781
   * - ``full_2``
     - 83942
     - 30702
     - 405553
     - 836
   * - all
     - 275914
     - 91460
     - 1337465
     - 2552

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
   * - Model against transistors, cancellation depth
     - at most 2
     - 16.417
     - dB
     - tt flo=1000000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 16.417
     - 16.417
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 12.305
     - dB
     - tt flo=1000000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 12.305
     - 12.305
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 12.305
     - dB
     - tt flo=1000000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 12.305
     - 12.305
     - missed on the schematic

tt 27 C 1.8 V, 1 GHz, SI at 225 degrees
---------------------------------------

This run failed (cancel: no code within +-31 on the known half-axes).  The bench's log shows:

::

   cancel: replica fit misfit 5.11e-02, droop k 0.5306+0.1825j
   cancel: no code within +-31 on the known half-axes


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
   * - Model against transistors, cancellation depth
     - at most 2
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     -  
     - dB
     -  
     -  
     -  
     - not measured

The sign-off gave these reasons:

::

   row agreement, not measured: 1 of 1 runs gave no value: at tt flo=1000000000.0 si_phase=225.0 temp=27.0 vdd=1.8, the command of bench cancel exited with 1: cancel: no code within +-31 on the known half-axes; see build/carriers/tt_27C_1GHz_225deg/spec/cancel/tt_flo_1000000000.0_si_phase_225.0_temp_27.0_vdd_1.8/command.log
   row function_tt, not measured: 1 of 1 runs gave no value: at tt flo=1000000000.0 si_phase=225.0 temp=27.0 vdd=1.8, the command of bench cancel exited with 1: cancel: no code within +-31 on the known half-axes; see build/carriers/tt_27C_1GHz_225deg/spec/cancel/tt_flo_1000000000.0_si_phase_225.0_temp_27.0_vdd_1.8/command.log
   row function, not measured: 1 of 1 runs gave no value: at tt flo=1000000000.0 si_phase=225.0 temp=27.0 vdd=1.8, the command of bench cancel exited with 1: cancel: no code within +-31 on the known half-axes; see build/carriers/tt_27C_1GHz_225deg/spec/cancel/tt_flo_1000000000.0_si_phase_225.0_temp_27.0_vdd_1.8/command.log

tt 27 C 1.8 V, 0.15 GHz, SI at 45 degrees
-----------------------------------------

Run on commit 4ec847a with the extracted I path (build/carriers/tt_27C_0.15GHz_45deg).  The bench printed:

::

   cancel_db = 39.1289
   first_cancel_db = 39.1289
   model_error_db = 2.52888
   predicted_db = 36.6
   code_a = -17
   code_b = 25
   first_code_a = -17
   first_code_b = 25
   si_phase_deg = 45
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 665.77

The first code measured 39.1289 dB against a prediction of 36.6 dB, a miss of 2.52888 dB.  The bench's log shows:

::

   cancel: replica fit misfit 5.42e-04, droop k 0.0196+0.0035j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 11757
     - 873
     - 41510
     - 116
   * - ``replica_-26_9``
     - 11757
     - 839
     - 41374
     - 116
   * - ``replica_-9_26``
     - 11757
     - 839
     - 41389
     - 77
   * - ``replica_-18_9``
     - 11757
     - 837
     - 41394
     - 65
   * - ``si_load``
     - 11757
     - 871
     - 41575
     - 59
   * - ``full_1``
     - 26793
     - 5486
     - 107026
     - 228
   * - all
     - 85578
     - 9745
     - 314268
     - 662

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
   * - Model against transistors, cancellation depth
     - at most 2
     - 2.5289
     - dB
     - tt flo=150000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 2.5289
     - 2.5289
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 39.129
     - dB
     - tt flo=150000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 39.129
     - 39.129
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 39.129
     - dB
     - tt flo=150000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 39.129
     - 39.129
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 135 degrees
------------------------------------------

Run on commit 4ec847a with the extracted I path (build/carriers/tt_27C_0.15GHz_135deg).  The bench printed:

::

   cancel_db = 43.8903
   first_cancel_db = 31.2467
   model_error_db = 1.47581
   predicted_db = 32.7225
   code_a = 25
   code_b = 23
   first_code_a = 24
   first_code_b = 23
   si_phase_deg = 135
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 774.38

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 11757
     - 871
     - 41502
     - 99
   * - ``replica_27_9``
     - 11757
     - 839
     - 41373
     - 103
   * - ``replica_9_27``
     - 11757
     - 839
     - 41374
     - 74
   * - ``replica_9_19``
     - 11757
     - 839
     - 41414
     - 69
   * - ``si_load``
     - 11757
     - 849
     - 41487
     - 73
   * - ``full_1``
     - 26747
     - 5482
     - 106673
     - 216
   * - ``full_2``
     - 26707
     - 5483
     - 106541
     - 134
   * - all
     - 112239
     - 15202
     - 420364
     - 769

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
   * - Model against transistors, cancellation depth
     - at most 2
     - 1.4758
     - dB
     - tt flo=150000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 1.4758
     - 1.4758
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 43.89
     - dB
     - tt flo=150000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 43.89
     - 43.89
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 43.89
     - dB
     - tt flo=150000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 43.89
     - 43.89
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 225 degrees
------------------------------------------

Run on commit 6b4211e with the extracted I path (build/carriers/tt_27C_0.15GHz_225deg).  The bench printed:

::

   cancel_db = 35.6511
   first_cancel_db = 35.6511
   model_error_db = 1.25827
   predicted_db = 34.3929
   code_a = 15
   code_b = -14
   first_code_a = 15
   first_code_b = -14
   si_phase_deg = 225
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 494.49

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 11757
     - 893
     - 41576
     - 72
   * - ``replica_22_-8``
     - 11757
     - 837
     - 41361
     - 53
   * - ``replica_8_-22``
     - 11757
     - 841
     - 41382
     - 45
   * - ``replica_15_-7``
     - 11757
     - 837
     - 41365
     - 56
   * - ``si_load``
     - 11757
     - 893
     - 41575
     - 60
   * - ``full_1``
     - 26904
     - 5521
     - 107523
     - 202
   * - all
     - 85689
     - 9822
     - 314782
     - 488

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
   * - Model against transistors, cancellation depth
     - at most 2
     - 1.2583
     - dB
     - tt flo=150000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 1.2583
     - 1.2583
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 35.651
     - dB
     - tt flo=150000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 35.651
     - 35.651
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 35.651
     - dB
     - tt flo=150000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 35.651
     - 35.651
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 315 degrees
------------------------------------------

Run on commit 6b4211e with the extracted I path (build/carriers/tt_27C_0.15GHz_315deg).  The bench printed:

::

   cancel_db = 37.9113
   first_cancel_db = 24.9002
   model_error_db = 7.26117
   predicted_db = 32.1614
   code_a = -17
   code_b = -13
   first_code_a = -19
   first_code_b = -13
   si_phase_deg = 315
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 616.56

The first code measured 24.9002 dB against a prediction of 32.1614 dB, a miss of 7.26117 dB.  The bench's log shows:

::

   cancel: replica fit misfit 5.45e-04, droop k 0.0217+0.0044j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 11757
     - 893
     - 41569
     - 64
   * - ``replica_-22_-8``
     - 11757
     - 839
     - 41374
     - 54
   * - ``replica_-8_-22``
     - 11757
     - 841
     - 41377
     - 49
   * - ``replica_-7_-15``
     - 11757
     - 839
     - 41377
     - 50
   * - ``full_1``
     - 26917
     - 5453
     - 107376
     - 170
   * - ``full_2``
     - 26947
     - 5483
     - 107612
     - 223
   * - all
     - 100892
     - 14348
     - 380685
     - 610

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
   * - Model against transistors, cancellation depth
     - at most 2
     - 7.2612
     - dB
     - tt flo=150000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 7.2612
     - 7.2612
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 37.911
     - dB
     - tt flo=150000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 37.911
     - 37.911
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 37.911
     - dB
     - tt flo=150000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 37.911
     - 37.911
     - met on the schematic

Runs without figures
--------------------

* tt 27 C 1.8 V, 1 GHz, SI at 225 degrees: failed (cancel: no code within +-31 on the known half-axes)
* tt 27 C 1.8 V, 1 GHz, SI at 315 degrees: did not finish (no run folder)

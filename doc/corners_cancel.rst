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
     - 35.1885
     - 27.8792
     - 32.0713
     - 4.19209
     - (-10, 17)
     - (-10, 18)
     - 2009.91
     - 241499
   * - ss
     - 85
     - 1.71
     - 0.5
     - 225
     - 34.4418
     - 34.4418
     - 34.7713
     - 0.329545
     - (10, -17)
     - (10, -17)
     - 1629.77
     - 192792
   * - ff
     - -40
     - 1.89
     - 0.5
     - 45
     - 32.6633
     - 31.5061
     - 32.8174
     - 1.31135
     - (-12, 16)
     - (-12, 17)
     - 2282.39
     - 283146
   * - ff
     - -40
     - 1.89
     - 0.5
     - 225
     - 32.808
     - 32.808
     - 31.5561
     - 1.2519
     - (12, -16)
     - (12, -16)
     - 1663.77
     - 226029
   * - ss
     - -40
     - 1.71
     - 0.15
     - 45
     - 33.6462
     - 33.6462
     - 32.7235
     - 0.922757
     - (-15, 17)
     - (-15, 17)
     - 751.53
     - 115091
   * - ss
     - 85
     - 1.71
     - 0.15
     - 45
     - 33.0268
     - 33.0268
     - 31.6424
     - 1.38444
     - (-14, 17)
     - (-14, 17)
     - 692.21
     - 107876

The first code missed its prediction by more than 2 dB in 1 of the 6 runs that printed figures:

* ss 85 C 1.71 V, 0.5 GHz, SI at 45 degrees (4.19209 dB)

ss 85 C 1.71 V, 0.5 GHz, SI at 45 degrees
-----------------------------------------

Run on commit 07064ec with the extracted I path (build/corners_cancel/ss_85C_0.5GHz_45deg).  The bench printed:

::

   cancel_db = 35.1885
   first_cancel_db = 27.8792
   model_error_db = 4.19209
   predicted_db = 32.0713
   compressed_predicted_db = 30.4108
   quantization_limit_db = 29.284
   compression_db = -0.0560916
   code_compression_db = -0.0537372
   code_a = -10
   code_b = 18
   first_code_a = -10
   first_code_b = 17
   si_phase_deg = 45
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2009.91

The first code measured 27.8792 dB against a prediction of 32.0713 dB, a miss of 4.19209 dB.  The bench's log shows:

::

   cancel: replica fit misfit 3.37e-04, droop k 0.0009+0.0015j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 10360
     - 1909
     - 45305
     - 107
   * - ``compression``
     - 52956
     - 16726
     - 245212
     - 561
   * - ``replica_-21_7``
     - 26448
     - 8380
     - 122600
     - 228
   * - ``replica_-7_21``
     - 26430
     - 8355
     - 122504
     - 273
   * - ``si_load``
     - 26414
     - 8280
     - 122319
     - 258
   * - ``full_1``
     - 49448
     - 17305
     - 230953
     - 415
   * - ``full_2``
     - 49443
     - 17345
     - 231143
     - 425
   * - all
     - 241499
     - 78300
     - 1120036
     - 2268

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
     - 4.1921
     - dB
     - ss flo=500000000.0 si_phase=45.0 temp=85.0 vdd=1.71
     - 4.1921
     - 4.1921
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 35.188
     - dB
     - ss flo=500000000.0 si_phase=45.0 temp=85.0 vdd=1.71
     - 35.188
     - 35.188
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 35.188
     - dB
     - ss flo=500000000.0 si_phase=45.0 temp=85.0 vdd=1.71
     - 35.188
     - 35.188
     - met on the schematic

ss 85 C 1.71 V, 0.5 GHz, SI at 225 degrees
------------------------------------------

Run on commit 07064ec with the extracted I path (build/corners_cancel/ss_85C_0.5GHz_225deg).  The bench printed:

::

   cancel_db = 34.4418
   first_cancel_db = 34.4418
   model_error_db = 0.329545
   predicted_db = 34.7713
   compressed_predicted_db = 34.5742
   quantization_limit_db = 28.9098
   compression_db = -0.0100379
   code_compression_db = -0.00967694
   code_a = 10
   code_b = -17
   first_code_a = 10
   first_code_b = -17
   si_phase_deg = 225
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1629.77

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 10456
     - 1938
     - 45702
     - 100
   * - ``compression``
     - 52935
     - 16567
     - 244448
     - 523
   * - ``replica_21_-7``
     - 26469
     - 8419
     - 122808
     - 238
   * - ``replica_7_-21``
     - 26486
     - 8422
     - 122808
     - 275
   * - ``si_load``
     - 26431
     - 8219
     - 122005
     - 287
   * - ``full_1``
     - 50015
     - 17457
     - 233017
     - 440
   * - all
     - 192792
     - 61022
     - 890788
     - 1863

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
     - 0.32954
     - dB
     - ss flo=500000000.0 si_phase=225.0 temp=85.0 vdd=1.71
     - 0.32954
     - 0.32954
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 34.442
     - dB
     - ss flo=500000000.0 si_phase=225.0 temp=85.0 vdd=1.71
     - 34.442
     - 34.442
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 34.442
     - dB
     - ss flo=500000000.0 si_phase=225.0 temp=85.0 vdd=1.71
     - 34.442
     - 34.442
     - met on the schematic

ff -40 C 1.89 V, 0.5 GHz, SI at 45 degrees
------------------------------------------

Run on commit 07064ec with the extracted I path (build/corners_cancel/ff_-40C_0.5GHz_45deg).  The bench printed:

::

   cancel_db = 32.6633
   first_cancel_db = 31.5061
   model_error_db = 1.31135
   predicted_db = 32.8174
   compressed_predicted_db = 33.4025
   quantization_limit_db = 29.3752
   compression_db = 0.0140398
   code_compression_db = 0.0137888
   code_a = -12
   code_b = 17
   first_code_a = -12
   first_code_b = 16
   si_phase_deg = 45
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2282.39

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 11755
     - 2511
     - 54956
     - 140
   * - ``compression``
     - 62474
     - 20353
     - 292592
     - 628
   * - ``replica_-19_6``
     - 31158
     - 10498
     - 147221
     - 292
   * - ``replica_-6_19``
     - 31161
     - 10436
     - 146933
     - 330
   * - ``si_load``
     - 31159
     - 10527
     - 147608
     - 270
   * - ``full_1``
     - 57724
     - 19375
     - 268665
     - 395
   * - ``full_2``
     - 57715
     - 19363
     - 268592
     - 486
   * - all
     - 283146
     - 93063
     - 1326567
     - 2540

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
     - 1.3114
     - dB
     - ff flo=500000000.0 si_phase=45.0 temp=-40.0 vdd=1.89
     - 1.3114
     - 1.3114
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 32.663
     - dB
     - ff flo=500000000.0 si_phase=45.0 temp=-40.0 vdd=1.89
     - 32.663
     - 32.663
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 32.663
     - dB
     - ff flo=500000000.0 si_phase=45.0 temp=-40.0 vdd=1.89
     - 32.663
     - 32.663
     - met on the schematic

ff -40 C 1.89 V, 0.5 GHz, SI at 225 degrees
-------------------------------------------

Run on commit 07064ec with the extracted I path (build/corners_cancel/ff_-40C_0.5GHz_225deg).  The bench printed:

::

   cancel_db = 32.808
   first_cancel_db = 32.808
   model_error_db = 1.2519
   predicted_db = 31.5561
   compressed_predicted_db = 30.8837
   quantization_limit_db = 29.0309
   compression_db = -0.0206813
   code_compression_db = -0.0201629
   code_a = 12
   code_b = -16
   first_code_a = 12
   first_code_b = -16
   si_phase_deg = 225
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1663.77

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 11755
     - 2511
     - 54943
     - 85
   * - ``compression``
     - 62453
     - 20266
     - 292237
     - 422
   * - ``replica_19_-6``
     - 31163
     - 10469
     - 147120
     - 236
   * - ``replica_6_-19``
     - 31135
     - 10458
     - 146988
     - 260
   * - ``si_load``
     - 31036
     - 10564
     - 147327
     - 233
   * - ``full_1``
     - 58487
     - 19649
     - 271797
     - 421
   * - all
     - 226029
     - 73917
     - 1060412
     - 1657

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
     - 1.2519
     - dB
     - ff flo=500000000.0 si_phase=225.0 temp=-40.0 vdd=1.89
     - 1.2519
     - 1.2519
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 32.808
     - dB
     - ff flo=500000000.0 si_phase=225.0 temp=-40.0 vdd=1.89
     - 32.808
     - 32.808
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 32.808
     - dB
     - ff flo=500000000.0 si_phase=225.0 temp=-40.0 vdd=1.89
     - 32.808
     - 32.808
     - met on the schematic

ss -40 C 1.71 V, 0.15 GHz, SI at 45 degrees
-------------------------------------------

Run on commit 07064ec with the extracted I path (build/corners_cancel/ss_-40C_0.15GHz_45deg).  The bench printed:

::

   cancel_db = 33.6462
   first_cancel_db = 33.6462
   model_error_db = 0.922757
   predicted_db = 32.7235
   compressed_predicted_db = 33.7351
   quantization_limit_db = 30.1199
   compression_db = -0.0912092
   code_compression_db = -0.0841285
   code_a = -15
   code_b = 17
   first_code_a = -15
   first_code_b = 17
   si_phase_deg = 45
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 751.53

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 8249
     - 745
     - 31678
     - 44
   * - ``compression``
     - 32263
     - 6011
     - 131135
     - 209
   * - ``replica_-22_8``
     - 15831
     - 3124
     - 69376
     - 118
   * - ``replica_-8_22``
     - 15817
     - 3079
     - 64630
     - 110
   * - ``si_load``
     - 15833
     - 3060
     - 65685
     - 112
   * - ``full_1``
     - 27098
     - 5430
     - 109914
     - 151
   * - all
     - 115091
     - 21449
     - 472418
     - 744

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
     - 0.92276
     - dB
     - ss flo=150000000.0 si_phase=45.0 temp=-40.0 vdd=1.71
     - 0.92276
     - 0.92276
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 33.646
     - dB
     - ss flo=150000000.0 si_phase=45.0 temp=-40.0 vdd=1.71
     - 33.646
     - 33.646
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 33.646
     - dB
     - ss flo=150000000.0 si_phase=45.0 temp=-40.0 vdd=1.71
     - 33.646
     - 33.646
     - met on the schematic

ss 85 C 1.71 V, 0.15 GHz, SI at 45 degrees
------------------------------------------

Run on commit 07064ec with the extracted I path (build/corners_cancel/ss_85C_0.15GHz_45deg).  The bench printed:

::

   cancel_db = 33.0268
   first_cancel_db = 33.0268
   model_error_db = 1.38444
   predicted_db = 31.6424
   compressed_predicted_db = 30.4391
   quantization_limit_db = 29.8677
   compression_db = -0.0615932
   code_compression_db = -0.0573529
   code_a = -14
   code_b = 17
   first_code_a = -14
   first_code_b = 17
   si_phase_deg = 45
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 692.21

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 8104
     - 615
     - 28873
     - 45
   * - ``compression``
     - 30121
     - 5108
     - 117129
     - 200
   * - ``replica_-22_7``
     - 14805
     - 2522
     - 57781
     - 99
   * - ``replica_-7_22``
     - 14774
     - 2537
     - 57714
     - 94
   * - ``si_load``
     - 14791
     - 2499
     - 57682
     - 74
   * - ``full_1``
     - 25281
     - 5153
     - 100775
     - 175
   * - all
     - 107876
     - 18434
     - 419954
     - 687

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
     - 1.3844
     - dB
     - ss flo=150000000.0 si_phase=45.0 temp=85.0 vdd=1.71
     - 1.3844
     - 1.3844
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 33.027
     - dB
     - ss flo=150000000.0 si_phase=45.0 temp=85.0 vdd=1.71
     - 33.027
     - 33.027
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 33.027
     - dB
     - ss flo=150000000.0 si_phase=45.0 temp=85.0 vdd=1.71
     - 33.027
     - 33.027
     - met on the schematic

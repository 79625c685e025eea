Cancellation at eight SI phases
===============================

Written by tools/records.py (make r9); edit that, not this file.

The cancel bench runs at tt (1.8 V, 27 C) at 0.5 GHz with the SI at eight
phases 45 degrees apart, so that the chosen codes fall on both axes, on
both diagonals and in every quadrant.  The model's first code must agree
with its prediction within 2 dB at every phase, and a miss is listed
with what the bench's log shows of its cause.  These runs are of the
vector modulator with its off slices left open, before the tap dump that
the canceller's requirements over carrier and corners call for; they
have not been repeated on the held vector modulator.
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
     - 0.5
     - 0
     - 40.397
     - 33.3431
     - 32.2148
     - 1.12825
     - (-19, 3)
     - (-20, 3)
     - 2221.09
     - 187588
   * - tt
     - 27
     - 1.8
     - 0.5
     - 45
     - 40.2377
     - 40.2377
     - 31.7718
     - 8.46589
     - (-15, 23)
     - (-15, 23)
     - 1612.49
     - 133222
   * - tt
     - 27
     - 1.8
     - 0.5
     - 90
     - 34.0464
     - 34.0527
     - 29.5861
     - 4.46669
     - (4, 24)
     - (3, 22)
     - 1965.26
     - 187905
   * - tt
     - 27
     - 1.8
     - 0.5
     - 135
     - 39.1711
     - 39.1711
     - 31.3214
     - 7.84971
     - (22, 16)
     - (22, 16)
     - 1474.97
     - 133316
   * - tt
     - 27
     - 1.8
     - 0.5
     - 180
     - 40.6579
     - 33.7623
     - 32.42
     - 1.34232
     - (20, -2)
     - (19, -2)
     - 2222.65
     - 203674
   * - tt
     - 27
     - 1.8
     - 0.5
     - 225
     - 43.433
     - 43.433
     - 31.3368
     - 12.0962
     - (14, -18)
     - (14, -18)
     - 1383.8
     - 117803
   * - tt
     - 27
     - 1.8
     - 0.5
     - 270
     - 39.8901
     - 39.8901
     - 29.7768
     - 10.1134
     - (-2, -17)
     - (-2, -17)
     - 1480.3
     - 133685
   * - tt
     - 27
     - 1.8
     - 0.5
     - 315
     - 45.2074
     - 45.2074
     - 42.5736
     - 2.63378
     - (-19, -13)
     - (-19, -13)
     - 1232.83
     - 117836

The first code missed its prediction by more than 2 dB in 6 of the 8 runs that printed figures:

* tt 27 C 1.8 V, 0.5 GHz, SI at 45 degrees (8.46589 dB)
* tt 27 C 1.8 V, 0.5 GHz, SI at 90 degrees (4.46669 dB)
* tt 27 C 1.8 V, 0.5 GHz, SI at 135 degrees (7.84971 dB)
* tt 27 C 1.8 V, 0.5 GHz, SI at 225 degrees (12.0962 dB)
* tt 27 C 1.8 V, 0.5 GHz, SI at 270 degrees (10.1134 dB)
* tt 27 C 1.8 V, 0.5 GHz, SI at 315 degrees (2.63378 dB)

tt 27 C 1.8 V, 0.5 GHz, SI at 0 degrees
---------------------------------------

Run on commit 67e44c8 with the extracted I path (build/r9/tt_27C_0.5GHz_0deg).  The bench printed:

::

   cancel_db = 40.397
   first_cancel_db = 33.3431
   model_error_db = 1.12825
   predicted_db = 32.2148
   code_a = -20
   code_b = 3
   first_code_a = -19
   first_code_b = 3
   si_phase_deg = 0
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2221.09

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66589
     - 157
   * - ``replica_-16_6``
     - 15948
     - 2771
     - 67306
     - 172
   * - ``replica_-6_16``
     - 15937
     - 2774
     - 67257
     - 169
   * - ``replica_-13_1``
     - 15964
     - 2786
     - 67386
     - 177
   * - ``si_load``
     - 15598
     - 2793
     - 66599
     - 221
   * - ``full_1``
     - 54305
     - 18549
     - 251718
     - 697
   * - ``full_2``
     - 54238
     - 18585
     - 251761
     - 671
   * - all
     - 187588
     - 51051
     - 838616
     - 2265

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
     - 1.1282
     - dB
     - tt flo=500000000.0 si_phase=0.0 temp=27.0 vdd=1.8
     - 1.1282
     - 1.1282
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 40.397
     - dB
     - tt flo=500000000.0 si_phase=0.0 temp=27.0 vdd=1.8
     - 40.397
     - 40.397
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 40.397
     - dB
     - tt flo=500000000.0 si_phase=0.0 temp=27.0 vdd=1.8
     - 40.397
     - 40.397
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 45 degrees
----------------------------------------

Run on commit 67e44c8 with the extracted I path (build/r9/tt_27C_0.5GHz_45deg).  The bench printed:

::

   cancel_db = 40.2377
   first_cancel_db = 40.2377
   model_error_db = 8.46589
   predicted_db = 31.7718
   code_a = -15
   code_b = 23
   first_code_a = -15
   first_code_b = 23
   si_phase_deg = 45
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1612.49

The first code measured 40.2377 dB against a prediction of 31.7718 dB, a miss of 8.46589 dB.  The bench's log shows:

::

   cancel: replica fit misfit 2.47e-03, droop k 0.0280+0.0066j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66613
     - 163
   * - ``replica_-31_10``
     - 15932
     - 2763
     - 67233
     - 173
   * - ``replica_-10_31``
     - 15930
     - 2747
     - 67100
     - 190
   * - ``replica_-15_18``
     - 15931
     - 2757
     - 67233
     - 189
   * - ``si_load``
     - 15598
     - 2793
     - 66632
     - 243
   * - ``full_1``
     - 54233
     - 18538
     - 251456
     - 680
   * - all
     - 133222
     - 32391
     - 586267
     - 1638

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
     - 8.4659
     - dB
     - tt flo=500000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 8.4659
     - 8.4659
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 40.238
     - dB
     - tt flo=500000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 40.238
     - 40.238
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 40.238
     - dB
     - tt flo=500000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 40.238
     - 40.238
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 90 degrees
----------------------------------------

Run on commit 67e44c8 with the extracted I path (build/r9/tt_27C_0.5GHz_90deg).  The bench printed:

::

   cancel_db = 34.0464
   first_cancel_db = 34.0527
   model_error_db = 4.46669
   predicted_db = 29.5861
   code_a = 3
   code_b = 22
   first_code_a = 4
   first_code_b = 24
   si_phase_deg = 90
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1965.26

The first code measured 34.0527 dB against a prediction of 29.5861 dB, a miss of 4.46669 dB.  The bench's log shows:

::

   cancel: replica fit misfit 2.12e-03, droop k 0.0530+0.0331j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66608
     - 146
   * - ``replica_18_6``
     - 15935
     - 2769
     - 67315
     - 148
   * - ``replica_6_18``
     - 15956
     - 2767
     - 67329
     - 179
   * - ``replica_1_15``
     - 15950
     - 2781
     - 67326
     - 147
   * - ``si_load``
     - 15598
     - 2793
     - 66606
     - 167
   * - ``full_1``
     - 54392
     - 18168
     - 250873
     - 637
   * - ``full_2``
     - 54476
     - 18187
     - 251156
     - 567
   * - all
     - 187905
     - 50258
     - 837213
     - 1991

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
     - 4.4667
     - dB
     - tt flo=500000000.0 si_phase=90.0 temp=27.0 vdd=1.8
     - 4.4667
     - 4.4667
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 34.046
     - dB
     - tt flo=500000000.0 si_phase=90.0 temp=27.0 vdd=1.8
     - 34.046
     - 34.046
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 34.046
     - dB
     - tt flo=500000000.0 si_phase=90.0 temp=27.0 vdd=1.8
     - 34.046
     - 34.046
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 135 degrees
-----------------------------------------

Run on commit 1a3647a with the extracted I path (build/r9/tt_27C_0.5GHz_135deg).  The bench printed:

::

   cancel_db = 39.1711
   first_cancel_db = 39.1711
   model_error_db = 7.84971
   predicted_db = 31.3214
   code_a = 22
   code_b = 16
   first_code_a = 22
   first_code_b = 16
   si_phase_deg = 135
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1474.97

The first code measured 39.1711 dB against a prediction of 31.3214 dB, a miss of 7.84971 dB.  The bench's log shows:

::

   cancel: replica fit misfit 2.01e-03, droop k 0.0286+0.0093j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66614
     - 170
   * - ``replica_30_10``
     - 15919
     - 2759
     - 67164
     - 155
   * - ``replica_10_30``
     - 15951
     - 2750
     - 67247
     - 188
   * - ``replica_16_16``
     - 15927
     - 2764
     - 67173
     - 182
   * - ``si_load``
     - 15598
     - 2793
     - 66745
     - 142
   * - ``full_1``
     - 54323
     - 18317
     - 250815
     - 683
   * - all
     - 133316
     - 32176
     - 585758
     - 1520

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
     - 7.8497
     - dB
     - tt flo=500000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 7.8497
     - 7.8497
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 39.171
     - dB
     - tt flo=500000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 39.171
     - 39.171
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 39.171
     - dB
     - tt flo=500000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 39.171
     - 39.171
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 180 degrees
-----------------------------------------

Run on commit 1a3647a with the extracted I path (build/r9/tt_27C_0.5GHz_180deg).  The bench printed:

::

   cancel_db = 40.6579
   first_cancel_db = 33.7623
   model_error_db = 1.34232
   predicted_db = 32.42
   code_a = 19
   code_b = -2
   first_code_a = 20
   first_code_b = -2
   si_phase_deg = 180
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 2222.65

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66583
     - 167
   * - ``replica_15_5``
     - 15926
     - 2760
     - 67207
     - 164
   * - ``replica_5_15``
     - 15943
     - 2770
     - 67286
     - 155
   * - ``replica_12_0``
     - 15968
     - 2762
     - 67328
     - 150
   * - ``replica_17_-8``
     - 15937
     - 2776
     - 67294
     - 131
   * - ``si_load``
     - 15598
     - 2793
     - 66619
     - 161
   * - ``full_1``
     - 54331
     - 18739
     - 252320
     - 749
   * - ``full_2``
     - 54373
     - 18644
     - 252240
     - 606
   * - all
     - 203674
     - 54037
     - 906877
     - 2283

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
     - 1.3423
     - dB
     - tt flo=500000000.0 si_phase=180.0 temp=27.0 vdd=1.8
     - 1.3423
     - 1.3423
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 40.658
     - dB
     - tt flo=500000000.0 si_phase=180.0 temp=27.0 vdd=1.8
     - 40.658
     - 40.658
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 40.658
     - dB
     - tt flo=500000000.0 si_phase=180.0 temp=27.0 vdd=1.8
     - 40.658
     - 40.658
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 225 degrees
-----------------------------------------

Run on commit be36e11 with the extracted I path (build/r9/tt_27C_0.5GHz_225deg).  The bench printed:

::

   cancel_db = 43.433
   first_cancel_db = 43.433
   model_error_db = 12.0962
   predicted_db = 31.3368
   code_a = 14
   code_b = -18
   first_code_a = 14
   first_code_b = -18
   si_phase_deg = 225
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1383.8

The first code measured 43.433 dB against a prediction of 31.3368 dB, a miss of 12.0962 dB.  The bench's log shows:

::

   cancel: replica fit misfit 1.62e-03, droop k 0.0346+0.0131j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66577
     - 157
   * - ``replica_26_-8``
     - 15924
     - 2760
     - 67193
     - 154
   * - ``replica_8_-26``
     - 15935
     - 2763
     - 67195
     - 133
   * - ``replica_13_-13``
     - 15944
     - 2781
     - 67329
     - 182
   * - ``full_1``
     - 54402
     - 18500
     - 251945
     - 794
   * - all
     - 117803
     - 29597
     - 520239
     - 1420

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
     - 12.096
     - dB
     - tt flo=500000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 12.096
     - 12.096
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 43.433
     - dB
     - tt flo=500000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 43.433
     - 43.433
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 43.433
     - dB
     - tt flo=500000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 43.433
     - 43.433
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 270 degrees
-----------------------------------------

Run on commit be36e11 with the extracted I path (build/r9/tt_27C_0.5GHz_270deg).  The bench printed:

::

   cancel_db = 39.8901
   first_cancel_db = 39.8901
   model_error_db = 10.1134
   predicted_db = 29.7768
   code_a = -2
   code_b = -17
   first_code_a = -2
   first_code_b = -17
   si_phase_deg = 270
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1480.3

The first code measured 39.8901 dB against a prediction of 29.7768 dB, a miss of 10.1134 dB.  The bench's log shows:

::

   cancel: replica fit misfit 5.87e-03, droop k 0.0735+0.0469j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66557
     - 189
   * - ``replica_-15_-5``
     - 15935
     - 2768
     - 67259
     - 169
   * - ``replica_-5_-15``
     - 15949
     - 2769
     - 67286
     - 192
   * - ``replica_-1_-11``
     - 15961
     - 2779
     - 67333
     - 186
   * - ``si_load``
     - 15598
     - 2793
     - 66632
     - 167
   * - ``full_1``
     - 54644
     - 18341
     - 252064
     - 595
   * - all
     - 133685
     - 32243
     - 587131
     - 1499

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
     - 10.113
     - dB
     - tt flo=500000000.0 si_phase=270.0 temp=27.0 vdd=1.8
     - 10.113
     - 10.113
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 39.89
     - dB
     - tt flo=500000000.0 si_phase=270.0 temp=27.0 vdd=1.8
     - 39.89
     - 39.89
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 39.89
     - dB
     - tt flo=500000000.0 si_phase=270.0 temp=27.0 vdd=1.8
     - 39.89
     - 39.89
     - met on the schematic

tt 27 C 1.8 V, 0.5 GHz, SI at 315 degrees
-----------------------------------------

Run on commit be36e11 with the extracted I path (build/r9/tt_27C_0.5GHz_315deg).  The bench printed:

::

   cancel_db = 45.2074
   first_cancel_db = 45.2074
   model_error_db = 2.63378
   predicted_db = 42.5736
   code_a = -19
   code_b = -13
   first_code_a = -19
   first_code_b = -13
   si_phase_deg = 315
   lo_ghz = 0.5
   replica_dbm = -6
   cpu_s = 1232.83

The first code measured 45.2074 dB against a prediction of 42.5736 dB, a miss of 2.63378 dB.  The bench's log shows:

::

   cancel: replica fit misfit 2.54e-03, droop k 0.0323+0.0108j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15598
     - 2793
     - 66581
     - 177
   * - ``replica_-27_-9``
     - 15931
     - 2758
     - 67157
     - 180
   * - ``replica_-9_-27``
     - 15932
     - 2752
     - 67156
     - 160
   * - ``replica_-15_-13``
     - 15948
     - 2776
     - 67297
     - 159
   * - ``full_1``
     - 54427
     - 18491
     - 252028
     - 567
   * - all
     - 117836
     - 29570
     - 520219
     - 1243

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
     - 2.6338
     - dB
     - tt flo=500000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 2.6338
     - 2.6338
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 45.207
     - dB
     - tt flo=500000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 45.207
     - 45.207
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 45.207
     - dB
     - tt flo=500000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 45.207
     - 45.207
     - met on the schematic

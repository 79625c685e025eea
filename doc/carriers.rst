The canceller at 0.15 and 1 GHz
===============================

Written by tools/records.py (make carriers); edit that, not this file.

The cancel bench runs at tt (1.8 V, 27 C) at both ends of the carrier
range with the SI at the four diagonal phases, each carrier with its
band's replica level.  Cancellation must reach 24 dB and the first code
must agree with its prediction within 2 dB, as at 0.5 GHz.  These runs
are of the held vector modulator, with its off slices dumped and its
nodes held.  The 1 GHz runs with the SI at 45 and 225 degrees were not
repeated on the bench of commit 07064ec: the same cells with the SI runs
at reltol 1e-3 (commit ec2628c) reached 29.8 and 31.5 dB there, after
first codes 4.3 and 0.7 dB off their predictions.  The vector modulator
with its off slices left open failed at 1 GHz (design failure note: the
canceller fails at 1 GHz with its off slices left open).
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
     - 1
     - 135
     - 29.0325
     - 28.2424
     - 30.0498
     - 1.80741
     - (18, 7)
     - (19, 7)
     - 4031.22
     - 438948
   * - tt
     - 27
     - 1.8
     - 1
     - 225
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
     - 1
     - 315
     - 30.7813
     - 30.7813
     - 29.9906
     - 0.790638
     - (-18, -7)
     - (-18, -7)
     - 3108.39
     - 355887
   * - tt
     - 27
     - 1.8
     - 0.15
     - 45
     - 40.8933
     - 40.8933
     - 35.3169
     - 5.57644
     - (-15, 17)
     - (-15, 17)
     - 791.89
     - 113372
   * - tt
     - 27
     - 1.8
     - 0.15
     - 135
     - 33.7307
     - 33.7307
     - 28.6857
     - 5.04501
     - (15, 15)
     - (15, 15)
     - 626.9
     - 113384
   * - tt
     - 27
     - 1.8
     - 0.15
     - 225
     - 43.1849
     - 43.1849
     - 35.7027
     - 7.48217
     - (13, -15)
     - (13, -15)
     - 752.57
     - 113487
   * - tt
     - 27
     - 1.8
     - 0.15
     - 315
     - 31.1789
     - 31.1789
     - 28.7421
     - 2.43679
     - (-17, -13)
     - (-17, -13)
     - 682.69
     - 113501

The first code missed its prediction by more than 2 dB in 4 of the 6 runs that printed figures:

* tt 27 C 1.8 V, 0.15 GHz, SI at 45 degrees (5.57644 dB)
* tt 27 C 1.8 V, 0.15 GHz, SI at 135 degrees (5.04501 dB)
* tt 27 C 1.8 V, 0.15 GHz, SI at 225 degrees (7.48217 dB)
* tt 27 C 1.8 V, 0.15 GHz, SI at 315 degrees (2.43679 dB)

tt 27 C 1.8 V, 1 GHz, SI at 135 degrees
---------------------------------------

Run on commit 07064ec with the extracted I path (build/carriers/tt_27C_1GHz_135deg).  The bench printed:

::

   cancel_db = 29.0325
   first_cancel_db = 28.2424
   model_error_db = 1.80741
   predicted_db = 30.0498
   compressed_predicted_db = 29.8011
   quantization_limit_db = 29.1381
   compression_db = -0.0183326
   code_compression_db = -0.0178102
   code_a = 19
   code_b = 7
   first_code_a = 18
   first_code_b = 7
   si_phase_deg = 135
   lo_ghz = 1
   replica_dbm = -6
   cpu_s = 4031.22

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15117
     - 3358
     - 71328
     - 144
   * - ``compression``
     - 86264
     - 27188
     - 411988
     - 808
   * - ``replica_16_-5``
     - 42923
     - 12915
     - 203525
     - 408
   * - ``replica_5_-16``
     - 42870
     - 12867
     - 203266
     - 433
   * - ``replica_18_8``
     - 42886
     - 12847
     - 203189
     - 329
   * - ``si_load``
     - 43003
     - 12837
     - 203181
     - 386
   * - ``full_1``
     - 82965
     - 30731
     - 402678
     - 894
   * - ``full_2``
     - 82920
     - 30619
     - 402130
     - 907
   * - all
     - 438948
     - 143362
     - 2101285
     - 4310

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
     - 1.8074
     - dB
     - tt flo=1000000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 1.8074
     - 1.8074
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 29.032
     - dB
     - tt flo=1000000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 29.032
     - 29.032
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 29.032
     - dB
     - tt flo=1000000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 29.032
     - 29.032
     - met on the schematic

tt 27 C 1.8 V, 1 GHz, SI at 315 degrees
---------------------------------------

Run on commit 07064ec with the extracted I path (build/carriers/tt_27C_1GHz_315deg).  The bench printed:

::

   cancel_db = 30.7813
   first_cancel_db = 30.7813
   model_error_db = 0.790638
   predicted_db = 29.9906
   compressed_predicted_db = 29.0464
   quantization_limit_db = 28.7274
   compression_db = -0.00586494
   code_compression_db = -0.00575245
   code_a = -18
   code_b = -7
   first_code_a = -18
   first_code_b = -7
   si_phase_deg = 315
   lo_ghz = 1
   replica_dbm = -6
   cpu_s = 3108.39

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 15117
     - 3359
     - 71209
     - 170
   * - ``compression``
     - 86278
     - 27300
     - 412329
     - 790
   * - ``replica_-16_5``
     - 42899
     - 12892
     - 203477
     - 407
   * - ``replica_-5_16``
     - 42888
     - 12793
     - 202995
     - 362
   * - ``replica_-18_-8``
     - 42867
     - 12798
     - 203109
     - 310
   * - ``si_load``
     - 42917
     - 12771
     - 202664
     - 373
   * - ``full_1``
     - 82921
     - 29833
     - 400001
     - 850
   * - all
     - 355887
     - 111746
     - 1695784
     - 3262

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
     - 0.79064
     - dB
     - tt flo=1000000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 0.79064
     - 0.79064
     - met on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 30.781
     - dB
     - tt flo=1000000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 30.781
     - 30.781
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 30.781
     - dB
     - tt flo=1000000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 30.781
     - 30.781
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 45 degrees
-----------------------------------------

Run on commit 07064ec with the extracted I path (build/carriers/tt_27C_0.15GHz_45deg).  The bench printed:

::

   cancel_db = 40.8933
   first_cancel_db = 40.8933
   model_error_db = 5.57644
   predicted_db = 35.3169
   compressed_predicted_db = 33.3212
   quantization_limit_db = 30.1199
   compression_db = -0.0206318
   code_compression_db = -0.019292
   code_a = -15
   code_b = 17
   first_code_a = -15
   first_code_b = 17
   si_phase_deg = 45
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 791.89

The first code measured 40.8933 dB against a prediction of 35.3169 dB, a miss of 5.57644 dB.  The bench's log shows:

::

   cancel: replica fit misfit 4.10e-04, droop k 0.0011+0.0022j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 8229
     - 725
     - 29578
     - 47
   * - ``compression``
     - 31806
     - 5334
     - 123277
     - 212
   * - ``replica_-20_7``
     - 15576
     - 2505
     - 60038
     - 106
   * - ``replica_-7_20``
     - 15550
     - 2490
     - 59908
     - 102
   * - ``si_load``
     - 15623
     - 2532
     - 60349
     - 109
   * - ``full_1``
     - 26588
     - 5435
     - 106037
     - 209
   * - all
     - 113372
     - 19021
     - 439187
     - 786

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
     - 5.5764
     - dB
     - tt flo=150000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 5.5764
     - 5.5764
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 40.893
     - dB
     - tt flo=150000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 40.893
     - 40.893
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 40.893
     - dB
     - tt flo=150000000.0 si_phase=45.0 temp=27.0 vdd=1.8
     - 40.893
     - 40.893
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 135 degrees
------------------------------------------

Run on commit 07064ec with the extracted I path (build/carriers/tt_27C_0.15GHz_135deg).  The bench printed:

::

   cancel_db = 33.7307
   first_cancel_db = 33.7307
   model_error_db = 5.04501
   predicted_db = 28.6857
   compressed_predicted_db = 29.4041
   quantization_limit_db = 29.5424
   compression_db = 0.0139001
   code_compression_db = 0.0127141
   code_a = 15
   code_b = 15
   first_code_a = 15
   first_code_b = 15
   si_phase_deg = 135
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 626.9

The first code measured 33.7307 dB against a prediction of 28.6857 dB, a miss of 5.04501 dB.  The bench's log shows:

::

   cancel: replica fit misfit 1.32e-04, droop k 0.0017+0.0017j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 8229
     - 727
     - 29593
     - 42
   * - ``compression``
     - 31815
     - 5353
     - 123361
     - 172
   * - ``replica_20_6``
     - 15561
     - 2498
     - 59936
     - 88
   * - ``replica_6_20``
     - 15584
     - 2493
     - 60032
     - 93
   * - ``si_load``
     - 15582
     - 2550
     - 60231
     - 77
   * - ``full_1``
     - 26613
     - 5444
     - 106102
     - 149
   * - all
     - 113384
     - 19065
     - 439255
     - 620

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
     - 5.045
     - dB
     - tt flo=150000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 5.045
     - 5.045
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 33.731
     - dB
     - tt flo=150000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 33.731
     - 33.731
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 33.731
     - dB
     - tt flo=150000000.0 si_phase=135.0 temp=27.0 vdd=1.8
     - 33.731
     - 33.731
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 225 degrees
------------------------------------------

Run on commit 07064ec with the extracted I path (build/carriers/tt_27C_0.15GHz_225deg).  The bench printed:

::

   cancel_db = 43.1849
   first_cancel_db = 43.1849
   model_error_db = 7.48217
   predicted_db = 35.7027
   compressed_predicted_db = 33.5719
   quantization_limit_db = 28.9653
   compression_db = -0.0435185
   code_compression_db = -0.0411266
   code_a = 13
   code_b = -15
   first_code_a = 13
   first_code_b = -15
   si_phase_deg = 225
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 752.57

The first code measured 43.1849 dB against a prediction of 35.7027 dB, a miss of 7.48217 dB.  The bench's log shows:

::

   cancel: replica fit misfit 1.56e-04, droop k 0.0012+0.0011j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 8229
     - 727
     - 29592
     - 49
   * - ``compression``
     - 31814
     - 5334
     - 123351
     - 219
   * - ``replica_21_-7``
     - 15567
     - 2489
     - 59966
     - 104
   * - ``replica_7_-21``
     - 15599
     - 2520
     - 60139
     - 101
   * - ``si_load``
     - 15552
     - 2491
     - 59986
     - 107
   * - ``full_1``
     - 26726
     - 5428
     - 106680
     - 166
   * - all
     - 113487
     - 18989
     - 439714
     - 746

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
     - 7.4822
     - dB
     - tt flo=150000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 7.4822
     - 7.4822
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 43.185
     - dB
     - tt flo=150000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 43.185
     - 43.185
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 43.185
     - dB
     - tt flo=150000000.0 si_phase=225.0 temp=27.0 vdd=1.8
     - 43.185
     - 43.185
     - met on the schematic

tt 27 C 1.8 V, 0.15 GHz, SI at 315 degrees
------------------------------------------

Run on commit 07064ec with the extracted I path (build/carriers/tt_27C_0.15GHz_315deg).  The bench printed:

::

   cancel_db = 31.1789
   first_cancel_db = 31.1789
   model_error_db = 2.43679
   predicted_db = 28.7421
   compressed_predicted_db = 27.6129
   quantization_limit_db = 29.619
   compression_db = -0.0891859
   code_compression_db = -0.0865374
   code_a = -17
   code_b = -13
   first_code_a = -17
   first_code_b = -13
   si_phase_deg = 315
   lo_ghz = 0.15
   replica_dbm = -6
   cpu_s = 682.69

The first code measured 31.1789 dB against a prediction of 28.7421 dB, a miss of 2.43679 dB.  The bench's log shows:

::

   cancel: replica fit misfit 3.14e-04, droop k 0.0005+0.0015j

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``
     - 8229
     - 727
     - 29609
     - 40
   * - ``compression``
     - 31827
     - 5364
     - 123471
     - 209
   * - ``replica_-22_-7``
     - 15582
     - 2513
     - 60197
     - 93
   * - ``replica_-7_-22``
     - 15586
     - 2506
     - 60124
     - 87
   * - ``si_load``
     - 15558
     - 2487
     - 60011
     - 83
   * - ``full_1``
     - 26719
     - 5462
     - 106685
     - 163
   * - all
     - 113501
     - 19059
     - 440097
     - 675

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
     - 2.4368
     - dB
     - tt flo=150000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 2.4368
     - 2.4368
     - missed on the schematic
   * - Whole channel on transistors cancels the SI, typical corner
     - at least 24
     - 31.179
     - dB
     - tt flo=150000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 31.179
     - 31.179
     - met on the schematic
   * - Whole channel on transistors cancels the SI, every corner
     - at least 24
     - 31.179
     - dB
     - tt flo=150000000.0 si_phase=315.0 temp=27.0 vdd=1.8
     - 31.179
     - 31.179
     - met on the schematic

Runs without figures
--------------------

* tt 27 C 1.8 V, 1 GHz, SI at 45 degrees: did not finish (no run folder)
* tt 27 C 1.8 V, 1 GHz, SI at 225 degrees: did not finish (no run folder)

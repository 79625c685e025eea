The model misses the full-level depth at tt with the held VM
============================================================

Failure
  The cancel bench at tt, 0.5 GHz, SI at 0 degrees, on the extracted I
  path with no mismatch sample (commit 1a5ce84, the VM with the dump and
  50 pF on each node) picked (-20, 5) and predicted 32.8 dB from its first
  pass.  The full-level run there measured 35.2 dB, so model_error_db read
  2.44 dB against the specification's 2 dB.  The ss run of the same commit
  (SI at 45 degrees) read 3.87 dB, and the ff run (SI at 90 degrees)
  1.03 dB.

Cause
  Not established.  The replica fit of the first pass left only 0.2% at tt,
  with a droop abs(k) below 0.003, so the VM is close to linear in the code
  at low level.  The difference between the full-level response at the
  chosen code and the first pass's SI plus replica was, relative to the
  replica's response, 0.5 - 0.7j% on I and 3.9 - 1.2j% on Q at tt, and
  2.1 + 1.1j% on I and 1.8 + 1.1j% on Q at ss.  A compression of the VM
  alone would move both outputs alike, so the tt figures point at a
  full-level term of the receive path on Q (a schematic rx_path) as well.
  The model carries no full-level compression yet.

  The sign-off run of a fresh clone of commit 9ccb178 (the held VM merged
  with the channel model, extracted I path) was stopped before its ff run
  and its planted faults finished.  Every other cancel run met 24 dB and
  every replica fit was within 0.36%, but the model's first code missed:

  .. list-table::
     :header-rows: 1

     * - Run
       - First code
       - predicted_db
       - first_cancel_db
       - model_error_db
       - cancel_db
     * - tt
       - (-20, 4)
       - 32.65
       - 36.86
       - 4.21
       - 36.86
     * - tt sample 1
       - (17, 11)
       - 36.16
       - 36.86
       - 0.70
       - 36.86
     * - tt sample 2
       - (-4, -20)
       - 36.03
       - 35.90
       - 0.13
       - 35.90
     * - ss
       - (-10, 18)
       - 35.60
       - 32.62
       - 2.98
       - 32.62
     * - ss sample 1
       - (20, -6)
       - 36.92
       - 34.67
       - 2.26
       - 34.67
     * - ss sample 2
       - (-18, -10)
       - 29.63
       - 38.64
       - 9.01
       - 38.64
     * - ff sample 1
       - (12, -16)
       - 28.86
       - 30.89
       - 2.02
       - 31.55
     * - ff sample 2
       - (-19, 7)
       - 37.16
       - 34.34
       - 2.82
       - 34.34

  The gain, nf, stability, startup and model benches of the same run met
  their rows at every corner (gain 27.74 dB at ff 85 C, NF 13.39 dB,
  phase margins 60.7 and 46.6 degrees, start-up 1.97 us at ss 85 C, power
  33.9 mW at tt).  The misses go both ways at depths of 29 to 39 dB, where
  1% of the SI moves the depth by several dB, which points at the accuracy
  of the first pass (low-level runs at reltol 1e-3, 1 to 3% off in the
  cancel accuracy note's second study) more than at the VM.

Later attempts
  Three further cancel runs of each sign-off corner and sample
  (``signoff sim signoff/delmix.toml cancel``, tt with two samples, ss and
  ff, extracted I path) tried tighter first passes.  At commit ec2628c the
  replica runs took reltol 2e-4.  At d434cbc the model also carried the
  VM's compression from the two-level run, whose lower level replaced the
  third replica run.  At 227b8a5 the model took the SI from one run at
  reltol 2e-4 at the chosen code, and si_mid, still at 1e-3, only pointed
  to the quadrant.  The full-level runs measured the same depths within
  0.12 dB in every attempt, so only the predictions moved.  Each cell gives
  the linear prediction, then the one with the compression carried.

  .. list-table::
     :header-rows: 1

     * - Run
       - First code
       - first_cancel_db
       - ec2628c
       - d434cbc
       - 227b8a5
     * - tt
       - (-20, 4)
       - 36.83
       - 40.87, 38.74
       - 33.32, 32.29
       - 37.49, 35.77
     * - tt sample 1
       - (17, 11)
       - 36.89
       - 38.74, 37.05
       - 39.03, 38.31
       - 37.42, 36.83
     * - tt sample 2
       - (-4, -20)
       - 35.87
       - 35.60, 37.73
       - 31.59, 32.41
       - 36.26, 38.41
     * - ss
       - (-10, 18)
       - 32.62
       - 38.03, 34.71
       - 38.28, 36.34
       - 39.85, 37.71
     * - ff
       - (3, 20)
       - 36.99
       - 34.66, 33.98
       - 35.05, 34.34
       - 36.45, 35.48

  With the SI at 1e-3 (the first two attempts) the replica fits left 0.004
  to 0.15%, yet the two linear predictions at tt lay 7.5 dB apart on the
  same code.  At reltol 1e-3 the SI alone at mid code was 0.8 to 1.4% off
  a run at 1e-4, and it differed by 0.6% between two builds of the layout,
  where at 2e-4 and 1e-4 every run lay within 0.2% (cancel accuracy note,
  third study).  At 37 dB the residual is 1.4% of the SI, so the SI's
  error decided the prediction.  With the SI at 2e-4 the linear prediction
  came within 0.7 dB at tt and within 0.6 dB on both samples and at ff,
  and the agreement row would be met.  The ss run (-40 C, 1.71 V) still
  missed by 7.2 dB, which points at a full-level term of the SI path that
  the model does not carry.  Carrying the compression made three of the
  five predictions worse: it is 0.1 to 0.6% at the small code, and it
  moved by 0.14 to 0.39% between the first two attempts, about its own
  size.

  A cancel run of the last attempt took 2,511 to 2,684 CPU s here (at tt:
  si_mid 203 s, the compression run 679 s, two replica runs about 300 s
  each, si_load 366 s, the full-level run about 600 s; counts in the CPU
  record), against 1,029 to 1,975 s for the bench in the circuit.  In the
  CI of 3b75e83 the spec check took 2,821 s against cancel runs of at most
  1,975 s, about two runs in series on eight cores, and the planted
  fault's cancel run followed it.  Scaled by the longer runs, CI on this
  machine would take about two hours, so the held VM stays out of the
  circuit again.

  With the planted fault vcm_divider_tap applied to a copy of 227b8a5, the
  first code at tt, (-18, 4), measured 29.4 dB against 34.5 dB predicted
  (38.3 dB with the compression), so the agreement row would still catch
  it.  That run was stopped before its correction run finished.

  The held VM at tt at 1 GHz, with the SI runs at 1e-3 (commit ec2628c):
  with the SI at 45 degrees the first code (-7, 18) measured 27.8 dB
  against 32.1 dB predicted and the correction reached 29.8 dB at (-8,
  19); at 225 degrees (7, -18) measured 31.5 dB against 32.2 dB.  At
  0.15 GHz (commit 227b8a5) the first codes measured 40.9 dB (45 degrees,
  predicted 34.0 dB) and 43.2 dB (225 degrees, predicted 35.6 dB), so the
  model missed by 6.9 and 7.5 dB there.  The 1 GHz runs took 4,340 and
  5,714 CPU s, the 0.15 GHz ones about 1,200 s.  The short benches at the
  four crossed corners held every row on the held VM (make crossed, commit
  ec2628c, schematic), with the power at 40.0 mW at ff 1.71 V 85 C against
  35.1 mW on the VM in the circuit.

Shorter runs
  Commit f77b7d6 shortened si_mid to a 40 ns window and the compression
  run's full level to a 50 ns settle and a 100 ns fit with the third
  harmonic's term.  That fit read a full-level phase of 1.4 to 6.4% that
  was settling, not compression (cancel accuracy note, fourth study), and
  since that bench still chose its code on the compressed model, its
  first codes fell 4.9 to 13.2 dB short of their compressed predictions and
  within 0.6 dB of the linear ones at the same codes; its runs were
  stopped.  Commit 07064ec settles the full level for 100 ns and fits it
  over 100 ns with no harmonic term, and picks and judges the code on the
  linear model.  Its cancel runs (``signoff sim signoff/delmix.toml
  cancel``, tt with two samples, ss and ff, extracted I path, eight runs
  sharing the eight cores):

  .. list-table::
     :header-rows: 1

     * - Run
       - First code
       - predicted_db
       - first_cancel_db
       - model_error_db
       - Compressed prediction
       - cpu_s
     * - tt
       - (-20, 4)
       - 36.88
       - 36.85
       - 0.04
       - 34.51
       - 1,754
     * - tt sample 1
       - (17, 11)
       - 37.15
       - 36.86
       - 0.29
       - 36.32
       - 1,812
     * - tt sample 2
       - (-4, -20)
       - 36.45
       - 35.97
       - 0.48
       - 39.10
       - 1,747
     * - ss
       - (-10, 18)
       - 40.18
       - 32.59
       - 7.58
       - 36.69
       - 1,809
     * - ff
       - (3, 20)
       - 36.30
       - 37.05
       - 0.76
       - 35.65
       - 1,792

  Every first code was kept by the correction.  The run took 206,296 to
  214,065 accepted time points (si_mid 11,311, the compression run 57,634,
  each replica and si_load run about 28,700, full_1 53,947 at tt), against
  225,594 to 233,348 at 227b8a5 and 171,585 to 229,727 for the VM without
  the dump in the CI of fc7649b.  With vcm_divider_tap applied to a copy,
  the tt run picked (-18, 4) and predicted 34.8 dB, and the first code
  measured 29.4 dB, so the agreement row catches the fault by 5.4 dB.

Fix
  The held VM is back in the circuit with the bench of commit 07064ec: the
  model takes its SI and replica responses from runs at reltol 2e-4, si_mid
  at 1e-3 over 40 ns only points to the quadrant, and the prediction is
  linear; the compression is printed, not carried.  The agreement row is
  met at tt by 0.04 dB and within 0.8 dB on the tt samples and at ff.  Not
  fixed: the ss run (-40 C, 1.71 V) misses by 7.6 dB, at the same code and
  depth as in every attempt, so a full-level term of the SI path at ss
  that the model does not carry is the likely cause; it is listed with
  the model's compression on the pending list.  The records of the VM
  without the dump stay in the history of commit 662c2f7.

  In the sign-off run of a fresh clone of commit 3d1ba4a (the same bench,
  on its own build and extraction of the layout) model_error_db read 1.26
  dB at tt, 0.05 and 1.39 dB on the tt samples, 0.31 to 1.39 dB on the ss
  and ff samples, 0.79 dB at ff and 7.97 dB at ss.  The tt run measured
  the same code and depth (36.87 against 36.85 dB) but predicted 35.61
  against 36.88 dB, so a rebuild of the extraction moves a prediction by
  about 1.2 dB at 37 dB (cancel accuracy note, third study), and the tt
  row is met with 0.74 dB to spare.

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

Fix
  Not fixed.  The agreement row, met on the VM without the dump (1.12 dB at
  tt), would fail, so the dump and the hold capacitors were taken out of
  the circuit again.  Their cells, benches and records stay in the history
  of merge commit e8db7b0 and can be brought back with it.  Before the VM
  is changed again, the first pass must predict within 2 dB on this kind of
  VM, for example with the replica runs at reltol 2e-4 as that study found,
  within the CPU budget.

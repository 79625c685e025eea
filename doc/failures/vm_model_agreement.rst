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

Fix
  Not fixed.  The tt run on the VM as built (commit 4fa1de8, 25 pF a node)
  predicted 26.64 dB at (-21, 4) and measured 26.89 dB there, 0.25 dB
  apart, and ended at 36.87 dB at (-20, 4), so the row is met there, but
  the cause above was not found.  The code choice and the model are outside the VM, and a
  full-level term needs the compression runs that the plan gives the model.
  The VM's own linearity at its level is recorded in the replica level
  record (R22).

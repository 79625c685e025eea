The model's code misses on the extracted I path
===============================================

Failure
  In the sign-off run of commit 49bb387, with the extracted rx_path, the
  cancel bench at tt (SI at 0 degrees) chose (-17, 6) from its first pass
  and predicted 31.7 dB, but the full-level run measured 19.8 dB.  The
  model's one correction moved the code to (-30, 16), which measured
  14.2 dB.  On the schematic the same bench chose (-17, -1) and ended at
  32.8 dB (make r1, commit 33ade01).  The mismatch samples of the same run
  missed their predictions by 0.9 to 8.3 dB and still ended at 28.2 to
  35.1 dB.

Cause
  Not found yet.  The first pass's SI and replica responses at low level
  do not predict the full-level residual on the extracted path, so the
  correction, which takes the full-level residual against the model's
  slope, steps in the wrong direction.  The compression of the SI path and
  of the VM at full level, which the model does not carry, and the slow
  differential settling seen in the gain record at ss 85 C are the first
  suspects.

Fix
  None yet.  function_tt, function and agreement are on the pending list.

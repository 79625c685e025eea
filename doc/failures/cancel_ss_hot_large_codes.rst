The model's code fails at ss 85 C with the SI at 45 degrees
============================================================

Failure
  ``make r1`` on the schematic (commit 4baac2d) ran the cancel bench at
  ss, 1.71 V, 85 C with the SI at 45 degrees.  The nominal table pointed
  to (-22, 20), the replica runs at (-31, 11), (-11, 31) and (-18, 16)
  fitted with a misfit of 3.7% and a droop k of 0.063 - 0.085j, and the
  model picked (-29, 25) while predicting only 23.9 dB.  That code
  measured 15.3 dB, and the correction moved to (-11, 17), which measured
  11.6 dB.  With the SI at 0 degrees at the same corner the bench ended at
  41.0 dB, and at tt it ended at 33.4 and 36.4 dB.

Cause
  At ss 85 C the SI at 45 degrees needs codes of loading near 42, where
  one replica run has a clipped at 31 and the half-axis model with one
  droop no longer fits the runs (3.7% against 0.006% to 0.7% at the other
  runs).  The misfit then drives both the first code and the correction.
  Whether the channel can reach the SI there at all within magnitudes of
  27 is not known yet.  The code magnitudes the model chose (29 and 25)
  break the R1 target.

Fix
  None yet.  The run is on the pending list (r1_ss_hot).  A model that
  carries the droop per half-axis, or replica runs kept inside
  magnitudes of 27, are the next trials, together with the DAC's unit
  resistance if the SI needs more than 27.  The sign-off's own runs at ss
  are at -40 C and are not affected.

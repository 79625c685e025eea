The model predicts the depth 2 to 7.5 dB too shallow at 0.15 GHz
=================================================================

Failure
  ``make carriers`` on the held VM (commit 07064ec, tt, extracted I path)
  ran the cancel bench at 0.15 GHz with the SI at the four diagonal
  phases.  Every run cancelled 31.2 to 43.2 dB, and the correction kept
  every first code, but each first code measured deeper than the model
  predicted: by 5.58 dB at 45 degrees, 5.05 at 135, 7.48 at 225 and 2.44
  at 315, against the 2 dB that the agreement row allows at 0.5 GHz.  The
  same cells at 0.15 GHz with the SI at 45 and 225 degrees read 6.9 and
  7.5 dB on the bench of commit 227b8a5, whose code choice carried the
  compression.  At 0.5 and 1 GHz the same bench came within 0.04 to 1.81
  dB at tt.

Cause
  Not established.  What was read, not run: the replica fits at 0.15 GHz
  leave 0.145 to 0.234% (``make r2``), more than the 0.058 to 0.112% at 0.5
  GHz but well inside the 0.5% target, and the half-axes differ by about
  11% (a+ 79.2 mV against b+ 70.7 mV per step), which the model carries.
  The misses all have one sign, so a term common to the four runs, such as
  a full-level term of the SI path or a low-level run that is not settled
  at 0.15 GHz, where 100 ns is 15 LO periods, is more likely than the
  rounding of the code.  Neither was measured.

Fix
  Not fixed; on the pending list under carriers_cancel.  The next runs are
  the SI alone at 0.15 GHz at the chosen code at low and full level, and a
  low-level run fitted over a later window, to tell the two causes apart.

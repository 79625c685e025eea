The model's prediction misses at six of eight SI phases
=======================================================

Failure
  ``make r9`` on commit 67e44c8 ran the cancel bench at tt, 0.5 GHz, on
  the extracted I path with the SI at eight phases 45 degrees apart (the
  record of cancellation at eight SI phases).  Every run ended at 34.0 to
  45.2 dB, but the first code missed its prediction by more than 2 dB at
  45, 90, 135, 225, 270 and 315 degrees (2.6 to 12.1 dB).  At 0 and 180
  degrees it missed by 1.1 and 1.3 dB.

Cause
  Not established.  Every miss is on the safe side, because the first code
  measured 34.1 to 45.2 dB where the model predicted 29.6 to 42.6 dB.  The
  fitted droop k moved from 0.028 to 0.035 at the diagonal phases to 0.053
  to 0.075 at the phases on an axis, a factor of 2.7 within one corner, and
  the replica fits missed by 0.16 to 0.66%, above the 0.5% that the
  canceller must reach at 180 and 270 degrees.  The model carries no
  full-level compression, which the note on the model's code on the
  extracted I path found at about 6% of the SI.  These logs do not separate
  the two.

Fix
  Not fixed on this vector modulator.  The tap dump that the canceller's
  requirements call for holds each VM node's load constant with the code,
  which is meant to remove the droop, and the record is to be run again on
  it.  The r9_phases row of the pending list stays open.

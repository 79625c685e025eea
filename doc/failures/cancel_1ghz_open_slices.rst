The canceller fails at 1 GHz with its off slices left open
==========================================================

Failure
  ``python3 tools/records.py carriers 1 --only _1GHz_45deg``, and the same
  for 135 and 225 degrees, ran the cancel bench at tt, 1 GHz, on the
  extracted I path (the record of the canceller at 0.15 and 1 GHz, commits
  be36e11 and 5e25cda).  At 45 degrees the first code (-14, 23) measured
  16.2 dB against a prediction of 28.6 dB, and the correction to (-6, 17)
  ended at 17.4 dB, below the 24 dB that cancellation needs.  At 135
  degrees the first code (26, 16) measured 15.1 dB against 31.5 dB, and the
  correction to (15, 4) ended at 12.3 dB.  At 225 degrees the bench found
  no code within 31 and stopped.  315 degrees was not run.

Cause
  The replica fits missed by 1.6%, 2.0% and 5.1%, against 0.16 to 0.66% at
  0.5 GHz, and the fitted droop k was 0.084, 0.16 and 0.53.  At 1 GHz each
  VM node holds part of its charge between LO pulses, so its weight per
  step depends strongly on how many slices load it, and the model's one
  droop term cannot follow it.  This repeats the runs on the first cut that
  the canceller's requirements over carrier and corners were written from.

Fix
  Not fixed on this vector modulator.  The tap dump, which gives every code
  the same VM-node load, is the planned fix, and the record is to be run
  again on it.  The carriers_cancel row of the pending list holds the gap.

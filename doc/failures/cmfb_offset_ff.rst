The outputs' common mode leaves vcm at ff with mismatch
=======================================================

Failure
  Both mismatch samples of the cancel bench at ff failed their first run:
  the outputs' common mode sat 42 to 51 mV above vcm (0.630 V) at every
  sample of the window, and the running-state check refuses 50 mV.  The
  runs without a mismatch sample passed the same check (commit 49bb387).

Cause
  A static common-mode error of the CMFB loop.  The CMFB amplifier was
  given about 3 kohm of source degeneration to stop a start-up limit cycle
  (see the note on the CMFB start-up cycle), which lowers its gain, and its
  4/0.5 um input devices add their own offset in a mismatch sample.

Fix
  None yet.  A larger, longer CMFB input pair and less degeneration are
  the next trial, with the stability and start-up benches rerun on the
  extracted path.  The cancellation row is on the pending list.

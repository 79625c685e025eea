The model misses the first code at ss by 6.7 dB
================================================

Failure
  At ss (1.71 V, -40 C, SI at 45 degrees, 0.5 GHz, extracted I path) the
  model picks (-10, 18) and predicts 39.3 dB, and the full-level run at that
  code measures 32.6 dB at the bench's reltol of 1e-4.  The agreement row is judged at tt, where the same
  bench reads 0.85 dB, so the row is met, but the model does not hold at
  ss.  The correction step keeps the same code, so the final depth is also
  32.6 dB.

Cause
  Two parts, found by runs of commit a8faafc (Cancel bench accuracy, fifth
  study).  The first pass at reltol 5e-5 instead of 2e-4 gave the same
  prediction, 39.26 dB, so its integration is not the cause.  The
  full-level run is not converged at reltol 1e-4: at 2.5e-5 it measured
  30.63 dB, so the converged miss is 8.6 dB.  Repeated 5, 10 and 15 dB
  below full level at 2.5e-5 it measured 32.86, 34.05 and 34.66 dB, so
  about 4 dB of the miss goes with level (the channel compresses at full
  level) and about 4.6 dB stays, an error of the responses at the chosen
  code.  The residual is about 2.2% of the SI on each output, a quarter
  turn apart on I and Q, which points to the replica's response at
  (-10, 18), carried there from the replica runs at (-22, 7) and (-7, 22)
  by the half-axis model and its droop.

Fix
  None yet.  The pending rows model_compression and cancel_convergence
  hold the miss and the full-level runs' integration error.  A replica run
  at the chosen code itself, before the full-level run, would tell whether
  the half-axis model or the SI response is off, and carrying the measured
  compression of the chosen code would take up the part that goes with
  level.

The model misses the first code at ss by 6.7 dB
================================================

Failure
  At ss (1.71 V, -40 C, SI at 45 degrees, 0.5 GHz, extracted I path) the
  model picks (-10, 18) and predicts 39.3 dB, and the full-level run at that
  code measures 32.6 dB.  The agreement row is judged at tt, where the same
  bench reads 0.85 dB, so the row is met, but the model does not hold at
  ss.  The correction step keeps the same code, so the final depth is also
  32.6 dB.

Cause
  Not found yet.  Two causes were ruled out by runs of commit a8faafc
  (Cancel bench accuracy, fifth study).  The first pass at reltol 5e-5
  instead of 2e-4 gave the same prediction, 39.26 dB, so it is not the
  first pass's integration.  The full-level run repeated 5 and 10 dB below
  full level measured 32.85 and 34.09 dB, so it is mostly not compression.
  The residual is about 2.2% of the SI on each output, a quarter turn apart
  on I and Q, which points to an error of the replica's response at the
  chosen code, carried there from the replica runs at (-22, 7) and (-7, 22)
  by the half-axis model and its droop.

Fix
  None yet.  The pending row model_compression holds the miss.  A replica
  run at the chosen code itself, before the full-level run, would tell
  whether the half-axis model or the SI response is off.

First-pass code prediction misses codes that lean on one axis
==============================================================

Failure
  In cancel runs at tt the model predicted 36 to 38 dB from the block runs
  but the full-level run at the chosen code measured 25 dB at an SI phase
  of 0 degrees and 10.7 dB at 270 degrees, so one correction step left
  21.9 dB at 270 degrees.

Cause
  The replica responses per code step are fitted from two low-level runs at
  (16, 8) and (8, 16).  A replica run at (0, -21) on one mismatch sample
  gave 28% more response than that fit predicts, so the weights of one DAC
  depend on what the other DACs carry, beyond the droop with abs(a) + abs(b)
  that the model holds.  The SI response itself moved only 1.5% between mid
  code and (0, -21).  A full-level replica run alone is no check of
  compression, because without the SI the TIA outputs clip.

Fix
  The cancel bench keeps the first pass and its prediction for the
  agreement row, and after the second pass it runs up to two corrections
  at full level: one on the model's slope, and one secant step that
  replaces the model's slope along the last code step by the slope that the
  two full-level runs measured.  The final code is the best that a
  full-level run measured.  The agreement row stays unmet until the model
  carries the coupling between the DACs.

Later fix
  The secant step and the choice of the best full-level run were removed,
  because the specification takes the cancellation at the model's code.
  The model now holds one response per half-axis and a droop fitted at
  each run, and the first-pass replica runs are made in the quadrant that
  the SI needs.  The failure note "Half-axis responses" and the cancel
  accuracy record give the runs.

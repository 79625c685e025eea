Carried VM compression moves the prediction away from the transistors
=====================================================================

Failure
  With the VM's compression carried into the first pass's prediction, the
  cancel bench at tt (SI at 0 degrees, extracted I path, commit 658d135)
  predicted 30.7 dB at (-19, 3) and the full-level run measured 33.3 dB,
  so model_error_db read 2.66 dB against the 2 dB of the agreement row.
  The linear prediction of the same runs was 32.2 dB, 1.12 dB off.

Cause
  Two causes were found.  The compression run held the replica at (-2, 2)
  20 dB below full level for its reference, where the differential output
  is about 38 mV and its fit moved by up to 12% between windows of 100 to
  200, 60 to 200 and 140 to 200 ns at reltol 1e-3.  The measured gain,
  0.9885 + 0.0152j at full level, was therefore mostly fit error.  And the
  first pass's error at the chosen code is not a common gain of the
  replica: the linear model put the I output at 32.2 dB and the Q output at
  37.5 dB, while the full-level run measured 33.6 and 33.3 dB.  No common
  factor on the replica raises one output and lowers the other, and any
  compression below 1 lowered the I output's predicted depth further
  (29.7 dB at 0.99).

Fix
  The agreement row is judged on the linear prediction, as before, and the
  prediction with the compression carried is printed beside it as
  compressed_predicted_db.  The compression run takes its reference 6 dB
  below full level, where the small code's output is half its full-level
  swing, and scales the difference by the third-order law to full level.

Not fixed
  The reference still sits in the first 200 ns of the run.  In the run of
  34f511e its fit on the I output moved by up to 8% between windows of 60
  to 200, 100 to 200 and 140 to 200 ns, against 0.5% on the Q output and
  0.3% for the full-level part.  A longer settling does not cure it: the
  same deck run by hand in ngspice with the reference held from 0 to
  400 ns gave fits over 100 ns windows from 100 to 400 ns that moved by up
  to 6% on the Q output and 5% on the I output.  Each window is a quarter
  of the offset period, and a slow wobble of a few millivolts on the small
  code's output stays in it.  The printed compression is not yet a
  measurement to rely on.  The prediction does not carry it, as the Model
  section of the plan asks, until the reference is taken over a longer
  window and the first pass's error on each output is understood.  It was
  seen at tt on the nominal sample only.

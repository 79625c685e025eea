The replica response is not odd in the code
===========================================

Failure
  On the schematic at tt (cancel bench, commit 77b7533) the model's first
  code measured 10.7 dB with the SI at 270 degrees, and five of the nine
  first codes of one sign-off left less than 24 dB.  The model had
  predicted 35 to 38 dB for each of them.

Cause
  A slice of positive a injects its charge into sum_i_p during lo0, while
  the receive switch of that node conducts, so part of it leaves through
  rf.  A slice of negative a injects into sum_i_n, which is isolated then.
  The four half-axes therefore respond differently.  Low-level replica runs
  at tt (cancel deck of commit dd748b3, schematic, reltol 1e-3) gave
  -R(-16, -8)/R(16, 8) = 1.032 at -4.2 degrees and -R(-8, -16)/R(8, 16) =
  1.107 at -3.0 degrees on the I output.  The model fitted one response
  per axis from (16, 8) and (8, 16) and used a droop constant fitted once,
  so it never saw a negative code.

Fix
  The model keeps one response per step for each half-axis and a complex
  droop 1/(1 + k s), fitted at each run from three replica runs in the
  quadrant that the SI needs: two at the same loading s = abs(a) + abs(b)
  that span both axes, and one at a loading 8 lower.  A nominal table from
  the runs above picks the quadrant from the SI-alone run at mid code, and
  one more replica run is made when the solution leaves that quadrant.  The
  SI is simulated at mid code and at the loading of the code that it needs,
  and is interpolated in s between them.

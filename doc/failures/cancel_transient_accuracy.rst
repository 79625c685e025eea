Cancel transients too coarse for a 32 dB residual
=================================================

Failure
  At tt, with the SI at 0 degrees and the code at (-18, -1), the full-level
  residual of the cancel deck moved by 1.2% of the SI between reltol 1e-3
  and reltol 1e-4 (both with a 20 ps maximum step), although the SI alone
  moved only 0.28%.  The residual is 2.4% of the SI there, so the code
  correction and the depth rested on a phasor that was half wrong.  A fit of
  the tone over part of a period scattered by about 0.5% of the SI with the
  choice of window.

Cause
  The residual is a small difference of two large currents at the virtual
  ground, so the truncation error of each survives in full.  At full level
  the outputs also carry the second and third harmonics of the 2.5 MHz
  offset (1.6 and 1.1 mV on a 23.7 mV residual at the I output), which are
  orthogonal to the tone only over whole periods.

Fix
  The cancel decks run at reltol 1e-4 with a 20 ps maximum step, which put
  the SI response within 0.075% and the residual within 0.02% of the SI of
  a 10 ps run.  Low-level runs, which carry no
  harmonics worth the name, are fitted over 100 ns after 100 ns of settling.
  Full-level runs are fitted over one whole period of the offset.  Device
  bypass is no longer set.  The cost is several times the budget of 10 CPU
  minutes for a cancel run, which stays open.

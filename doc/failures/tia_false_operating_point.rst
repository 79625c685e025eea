The operating point puts the TIAs at an unstable low state
==========================================================

Failure
  Gain and cancel runs of the whole channel began with every TIA output
  near 30 mV.  The outputs left that state only 40 to 110 ns into the
  transient, so the first measurement windows read a start-up transient,
  and one gain run at tt read 6.4 dB.

Cause
  With the lower-noise OTA the DC equations have a second solution: the
  outputs and sum nodes near ground, the input pair in triode against its
  tail, and the first-stage outputs near vdd.  The solution is unstable: a
  transient started from it leaves it even with the LO stopped, and the
  start-up bench, which starts from zero, always reaches vcm.  ngspice's
  Newton iteration still converges to it from its default guess, and
  .nodeset on the outputs and sum nodes does not move it.

Fix
  The transient benches start the TIA outputs and sum nodes at vcm with
  .ic, and wait 100 ns (gain) or 160 ns (cancel) before the first
  measurement window.  Every window checks that each output pair's common
  mode lies within 50 mV of vcm and fails the run otherwise, and the
  stability and nf benches check their operating point the same way before
  they report.  An OTA whose DC equations have only the running solution
  would remove the need for the wait; that is left to the next revision of
  the OTA.

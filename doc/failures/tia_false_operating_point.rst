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
  Forcing the outputs and sum nodes with .ic did not help: the forced
  operating point left the CMFB balanced and its trim devices off, and the
  released outputs fell into the low state within 20 ns at ss -40 C, where
  one run then stayed there for 320 ns.  The op command itself converges to
  the running state at every corner tried; it is the transient's own
  operating point that lands on the low solution.  The gain and cancel
  decks therefore run op before tran, so that the transient starts from the
  op solution, and give .nodeset guesses near the running values of the
  TIA outputs, sum nodes, first-stage outputs, CMFB node and tail.  The
  gain bench still waits 50 ns and the cancel bench 100 ns before their
  first window, and every window checks that each output pair's common mode
  lies within 50 mV of vcm, failing the run otherwise.  The stability and
  nf benches check their operating point the same way.  An OTA whose DC
  equations have only the running solution would not need the guesses;
  that is left to the next revision of the OTA.

Later fix
  The OTA was redesigned so that its DC equations have only the running
  solution (see the failure note on the OTA's latched operating point and
  the OTA note), and every guess on a node inside rx_path was removed from
  the benches.  A run whose log warns of a non-existent node now fails.

Whole-channel transients are slow with the vector modulator
===========================================================

Failure
  A 20 ns transient of the whole channel at a 0.5 GHz LO took 18.5 s of CPU
  against 4.2 s without the vector modulator, which puts a cancel run at
  about half an hour.

Cause
  The vector modulator has about 220 transistors, 104 of them in the static
  decode logic of the code pins, and each is evaluated at every time point.
  Replacing its 248 unit resistors by ideal ones saved only 7%.

Fix
  Device bypass (ngspice's bypass=1) skips the evaluation of devices whose
  terminals did not move, which took the same run to 12.0 s.  Applied to
  every bench it also misled the operating point of the stability, nf and
  start-up benches at -40 C onto the TIA's low solution, so only the cancel
  decks set it, and each of their windows checks that the outputs sit at
  vcm.  The cancel transients take a 50 ps maximum step, which the local
  truncation error already bounds more tightly near the LO edges.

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

Held VM
  The held VM (a dump switch on every slice, hold capacitors and the dump
  filter) raised the cost of a cancel time point from 6.9 to 9.9 ms of
  analysis time at the same 4.5 Newton iterations a point, and its model
  needs four low-level transients at reltol 2e-4.  The fresh-clone CI of
  commit 3d1ba4a took 93 minutes and 23,424 CPU s on eight cores, at least
  195 minutes on two, against 82 minutes and 17,352 CPU s before.  Not
  fixed: the guess run and the compression run were shortened (about 8%
  fewer points a run, CPU record), and the budget row r13_ci_cpu stays on
  the pending list.

A dead start-up restarts through leakage at ff 85 C
====================================================

Failure
  With the start-up device removed, the bias core left its zero state by
  itself after about 25 us at ff 85 C, driven by the off current of its
  PMOS mirror.

Cause
  This is a property of the beta multiplier, not a fault: leakage is a slow
  start-up of its own.  A keeper transistor that drained the leakage was
  tried so that a dead start-up would stay dead at every corner.

Fix
  The keeper was removed, because it served only to make a planted fault
  visible and would have made the circuit more dependent on its start-up
  device.  The planted fault startup_removed is caught at the corners where
  leakage is small (ss and tt at -40 C), where a dead core stays in its zero
  state for the whole start-up run.

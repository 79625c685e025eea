The VM dump node holds vcm low at start-up
==========================================

Failure
  With the dump node fed from vcm through about 14 kohm, the startup bench
  at tt 27 C on the extracted I path read 4.18 us against the
  specification's 2 us (commit 1a5ce84).  The bias current settled in
  about 1 us, but the TIA outputs rose slowly from 1.5 us and reached 2% of
  their final level only after 4 us, in the run with the 1 us supply ramp.

Cause
  vcm comes from a divider of about 30 kohm in the bias cell.  Through a
  short filter it had to charge the dump's 100 pF, and through the off
  slices part of the VM's hold capacitors and the rep board capacitor, so
  vcm and the TIA outputs that follow it rose with a time constant of
  microseconds.

Fix
  The filter is now about 200 kohm (res_high_po 0.69 by 430 um).  The
  virtual grounds, which the TIAs drive, charge the dump and the hold
  capacitors through the slices, and vcm supplies at most 3 uA.  At code
  (0, 0), where no slice reaches a virtual ground, the filter alone sets the
  node.  The startup bench then read 1.66 us at tt 27 C (commit ba731c5).

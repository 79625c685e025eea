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

  A filter of about 200 kohm (res_high_po 0.69 by 430 um, commit ba731c5)
  brought tt 27 C to 1.66 us, but ss read 2.35 us at -40 C and 2.01 us at
  85 C.  Up to 3 uA still flowed from vcm into the uncharged dump, which
  held vcm, and the TIA outputs that follow it, about 85 mV low until the
  TIAs had charged the dump through the slices.  A dump decoupling of 11 pF
  gave 2.23 us at ss -40 C, and leaving out the hold capacitors as well
  gave 2.00 us, so the capacitance was not the cause.  The VM cells of
  commit f3d1d1e gave 1.71 us there.

Fix
  The filter is now about 2 Mohm (res_high_po 0.35 by 2000 um), so vcm
  supplies at most 0.3 uA.  The virtual grounds, which the TIAs drive,
  charge the dump and the hold capacitors through the slices.  At code
  (0, 0), where no slice reaches a virtual ground, the filter alone sets
  the node.  With a filter of 2 Mohm the startup bench read 1.75 us at ss
  -40 C but 2.08 us at ss 85 C (commit 6f60a68), where the outputs rose
  about 0.1 us later than with the VM cells of commit f3d1d1e (1.88 us),
  because the TIAs had to charge 200 pF of hold and 100 pF of dump
  capacitance through the slices.  The hold capacitors were cut to about
  25 pF a node and the dump decoupling to about 11 pF, which gave 1.97 us
  at ss 85 C in a scratch run.  The weight per step at tt, 0.5 GHz fell
  only from 77.05 to 76.06 mV, because a node of about 82 ohm with 25 pF
  still holds over the 2 ns period.  The held nodes carry little of the
  carrier, so the dump needs no more.

  This fix was made in the VM of merge commit e8db7b0, which was taken out
  of the circuit again because the model missed its depth at tt (see the
  note on the model and the held VM).  The VM in the circuit is still the
  one of commit f3d1d1e.

The VM dump raises the noise figure at mid code
===============================================

Failure
  With the dump in place and the VM nodes left resistive, a unit of about
  3.3 kohm (res_high_po 0.69 by 6 um) was needed to reach the replica's
  weight without swinging the VM nodes past 0.2 V.  The nf bench then read
  14.93 dB at tt -40 C and 15.05 dB at tt 85 C at mid code on the extracted
  I path (commit fa3579e), above the specification's 15 dB.  The unit of
  about 4 kohm kept mid code at 14.05 to 14.61 dB over corners, but read
  14.80 dB at (19, 19) at tt and left the replica a code magnitude near 30
  at tt.

Cause
  The dump holds each VM node at AC ground through the off slices, so the
  on slices hang their whole conductance on the virtual grounds.  That
  conductance adds the slices' own thermal noise and raises the OTA's
  noise gain.  A resistive VM node passes only the quarter of the LO
  period when its switch conducts, about 0.225 of its peak at baseband, so
  the conductance that a given replica current needs is large.

Fix
  Each VM node is held between its LO pulses by cap_mim_m3_1 (50 pF at
  first, 25 pF since the start-up fix), half in each of its two DACs.  The node then carries the
  downconverted replica at nearly its peak, so the same replica current
  needs a quarter of the conductance for the same node swing.  The unit
  rose to about 5.1 kohm (0.69 by 10 um) and the code magnitude stays
  near 20.  The nf bench at mid code then read 12.87 to 13.00 dB at tt,
  12.93 to 13.00 dB at ss and 13.12 to 13.39 dB at ff (commit e7fa6f1).
  With 25 pF a node (commit 4fa1de8) the nf bench read at most 13.39 dB
  at mid code and 13.99 dB at (19, 19), at ff.

  This fix was made in the VM of merge commit e8db7b0, which was taken out
  of the circuit again because the model missed its depth at tt (see the
  note on the model and the held VM).  The VM in the circuit is still the
  one of commit f3d1d1e.

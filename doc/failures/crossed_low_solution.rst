The nf bench finds the low operating point at a crossed corner
==============================================================

Failure
  At ss transistors, 1.71 V and -40 C with the resistors and capacitors at
  their low end, the nf bench's operating point put the virtual grounds at
  0.068 V against a vcm of 0.570 V, and its post step refused the run
  (make crossed, schematic, commit 49bb387).  Every other bench and row
  held at that corner.

Cause
  The linear equivalent holds its source nodes with 1 mF, so its DC
  solution is the OTA's alone, without the start-up of a transient.  At
  that corner the OTA's DC equations still have the low solution that the
  redesign removed at the sign-off's corners.

Fix
  The CMFB amplifier of commit c419961 (a long 8/2 um pair without source
  resistors and a matched mirror) holds the outputs at vcm at every
  corner, and with it the nf bench found the running point at all four
  crossed corners.  At this one it read 13.8 dB (make crossed, schematic,
  commit f415aa7).  Why the new amplifier removes the low solution was not
  analysed: the DC equations were not solved for it at this corner.

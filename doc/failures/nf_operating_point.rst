The noise bench solved a wrong operating point at -40 C
=======================================================

Failure
  The nf bench read 17.5 to 18.9 dB at -40 C while the same OTA read about
  14 dB at 85 C.

Cause
  The DC operating point of the linear equivalent did not converge at
  -40 C.  ngspice fell back to a short pseudo-transient in which the 1 mF
  holds of the equivalent's common nodes never settled, and the virtual
  grounds sat near 0.97 V instead of vcm.  The noise analysis then ran
  around that point without complaint.

Fix
  The deck sets the running state with .nodeset on the sum and common
  nodes, and writes the operating point of a virtual ground and of vcm to
  its settings file.  The post script refuses a run whose virtual ground is
  more than 50 mV from vcm, so a wrong operating point fails the bench
  instead of printing a figure.

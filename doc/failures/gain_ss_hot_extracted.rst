The gain collapses at ss 85 C on the extracted I path
=====================================================

Failure
  The sign-off's gain bench at ss 85 C read 16.2 dB on the extracted
  rx_path, against 28.2 dB on the schematic at the same corner (commit
  49bb387).  Every other corner and temperature read 27.5 to 28.5 dB
  extracted.  The record shows a differential output offset of about
  25 mV and a slow differential settling with an overshoot and a time
  constant of 30 to 40 ns in every phase step, so the four levels are not
  the settled response to the tone.

Cause
  Not found yet.  The OTA's low-frequency gain is 60.0 dB at ss 85 C on the
  schematic (vground bench), the stability bench gives 62.5 and 54.8
  degrees on the extracted path there, and the power is as on the
  schematic, so the operating point is the running one.  Two differences of
  the extracted netlist are candidates: the wiring capacitance on the
  switch gates (38 to 45 fF against the schematic's former 20 fF
  estimate), which slows the slowest LO drivers most at ss 85 C, and the
  junction area of the input pair's drains, which Magic assigns on the p
  side to a pull-up whose body is vdd, so that the two first-stage outputs
  differ.

Fix
  None yet.  The row is on the pending list with this figure.

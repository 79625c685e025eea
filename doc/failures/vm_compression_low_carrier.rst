The VM compresses beyond its budget at 0.15 GHz at ss
=====================================================

Failure
  The replica alone at (2, 0) at ss -40 C (1.71 V), 0.15 GHz, on the
  extracted I path (replica bench of benches/records.toml as of commit e8db7b0 with ``--at
  drop=10``, reltol 1e-4, commit bf3d7a6, which holds the cells of commit
  4fa1de8) gave 83.16 mV a step at the band's -6 dBm and 83.65 mV at
  -16 dBm.  The weight per step therefore falls 0.59% at the band's level,
  against the 0.25% that the plan allows the VM.  The VM nodes swung 146 mV
  peak there, within the 200 mV of the plan.

Cause
  At 0.15 GHz the held node decays furthest between pulses, so it swings
  most, and at ss -40 C the VM switches have the least overdrive, so their
  on-resistance moves most with the swing.

Fix
  Not fixed.  A lower level for the band would cost code range: the
  compression falls with the square of the level, so 0.25% needs about
  3.7 dB less, which would put the code magnitude near 31 at tt.  The
  lever is a more linear VM switch (more fingers, each with its own
  driver, which adds driver power at 1 GHz) or a longer hold at the lowest
  carrier; neither was tried.  The model should carry the VM's compression
  at 0.15 GHz in the meantime.

  This fix was made in the VM of merge commit e8db7b0, which was taken out
  of the circuit again because the model missed its depth at tt (see the
  note on the model and the held VM).  The VM in the circuit is still the
  one of commit f3d1d1e.

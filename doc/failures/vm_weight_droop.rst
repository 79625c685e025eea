The replica weight droops with the code
=======================================

Failure
  At 1 GHz the replica's response per step fell as slices were added, so
  the half-axis model could not describe the VM and the canceller found no
  code at some SI phases.  The replica alone at tt, 1 GHz, 20 dB below its
  -6 dBm level, on the extracted I path (replica bench of
  benches/records.toml, the VM cells of commit f3d1d1e) gave 103.3 mV a
  step at (11, 5), 80.0 at (18, 6), 78.1 at (6, 18) and 59.2 at (24, 14),
  referred to full level.  The half-axis fit of those four runs missed by
  2.37% with a droop abs(k) of 0.071.

Cause
  A slice that was off was left open at its sum end, so each VM node was
  loaded only by the slices that were on.  The node's voltage, and with it
  the current of every slice, therefore fell as the code grew.

Fix
  Every slice has a third switch from its tap to a dump node, on while the
  slice is off (the complement of its code bit), so every code leaves each
  VM node the same load of all 62 units.  The dump node is fed from vcm
  through a res_high_po filter and decoupled by cap_mim_m3_1 beside the
  VM (about 100 pF at first, 11 pF in the end, see the note on the dump at
  start-up), so it sits at the DC level of the virtual grounds and no code
  moves the TIA's output offset.  In quadrant 1 at tt the replica fits
  then missed by 0.18% at 0.15 GHz and 0.61% at 0.5 GHz (commits bf3d7a6
  and 1c51dee, extracted I path).  At 1 GHz three of the four codes were
  run before the run was stopped ((18, 6), (6, 18) and (11, 5), replica
  bench on commit 5fa48a3 at reltol 1e-3), and their fit missed by 0.03%
  with a droop abs(k) of 0.0012, against 2.37% and 0.071 before.

  This fix was made in the VM of merge commit e8db7b0, which was taken out
  of the circuit again because the model missed its depth at tt (see the
  note on the model and the held VM).  The VM in the circuit is still the
  one of commit f3d1d1e.

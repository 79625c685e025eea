The sign-off did not finish within CI's 120 minutes
===================================================

Failure
  The CI run of commit 94555d8 was stopped at its 7,200 s limit during
  ``make signoff``.  ``signoff run signoff/delmix.toml`` had printed its
  spec check (11 of 11 items passed) after 6,708 s, and the faults and
  signoff/rx_path.toml were still to run.  Nothing in the logs is a design
  fault: every row that ran was met.

Cause
  The nine cancel runs that the specification's cancellation rows need
  (three corners, the nominal draw and two mismatch samples) each took
  207,919 to 260,419 accepted time points, about 88% of the sign-off's CPU.
  The LO fixture's pulse sources put 16 breakpoints in each LO period, so the
  full-level runs needed reltol 1e-4 and still did not converge, and each run
  also spent about 30% of its points on a two-level replica transient whose
  compression it printed and did not carry.

Fix
  The LO fixture computes each phase's trapezoid from time, with the same
  edges, so that it sets no breakpoints.  The full-level run then takes
  reltol 2e-4, 39,682 points instead of 53,945 at tt, where it came within
  0.048% of the SI of a rerun at 5e-5 (at ss it moved 0.63%, pending row
  cancel_convergence), and the low-level runs take 3e-4 in 22,800 points
  instead of 28,700 at 2e-4.  The cancel run no longer makes the
  compression transient: the replica's half-axes come from two runs at the
  guessed loading with the droop held at zero, and a third run at the
  model's code where its loading is more than two units away.  The figures
  and the CPU record before and after are in the cancel accuracy record
  (sixth study) and the CPU record.

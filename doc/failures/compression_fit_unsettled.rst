A short compression fit read settling as a phase of up to 6.4%
==============================================================

Failure
  To shorten a cancel run of the held VM, commit f77b7d6 fitted the
  compression run's full level over 100 ns after a settle of 50 ns, with
  the third-harmonic term of the full-level runs.  At tt, on both tt
  samples, at ss and at ff (``signoff sim signoff/delmix.toml cancel``,
  extracted I path) it read the VM's full-level gain with a phase of 1.4
  to 6.4%, where a 200 ns fit had read 0.1 to 0.6%.  That bench still
  chose its code on the model with the compression carried, and its first
  codes measured 4.9 to 13.2 dB less than that model predicted.

Cause
  Over a quarter of the 2.5 MHz tone's period the third harmonic's term
  is nearly a copy of the fundamental's and the offset's (condition
  number about 3e4 against 425 without it), so it took up what was still
  settling 50 ns after the step and the fit read it as a phase.  Fitted
  again without that term, the phase fell as the window started later,
  most at ss (4.1% from the settle, 1.3% 40 ns later), so 50 ns was not
  settled either (cancel accuracy note, fourth study).

Fix
  Commit 07064ec settles the full level for 100 ns, as every other run,
  fits it over 100 ns with no harmonic term, and picks and judges the
  code on the linear model, printing the compressed prediction beside it.
  Its compression read -0.001 to -0.063 dB with a phase of 0.15 to 0.26% at
  the five sign-off runs, and its predictions came within 0.04 to 0.76 dB
  at tt, on both tt samples and at ff.

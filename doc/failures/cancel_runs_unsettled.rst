The cancel bench's runs were off by 1 to 10% of what they measured
===================================================================

Failure
  Runs of the cancel decks of the sign-off run of commit 5b48872 (extracted
  rx_path), repeated by hand in ngspice with the sign-off's settings file
  and fitted over longer records, put the bench's own fits off by far more
  than the 0.3% that the plan gives the first pass:

  * replica alone at (-16, 6), tt, reltol 1e-3, fitted over 100 to 200 ns:
    1.2% off on the I output and 2.6% on Q;
  * SI alone at mid code, ss -40 C, the same fit: 1.2% and 0.7% off, and
    0.38% on the I output at tt;
  * SI and replica at full level, 1 nF board couplings, fitted over 100 to
    300 ns with a third-harmonic term: fits of the same record scatter by
    5 to 10% of the residual, 0.4 to 0.8 dB of depth.

Cause
  Three separate ones.

  * The replica path gathers numerical error at reltol 1e-3: its
    period-averaged outputs carry 1e-4 to 3e-4 V of broadband noise (rms)
    between 10 and 30 MHz on a 96 mV tone, where the SI alone carries
    3e-5 V or less.  It does not average out over 100 ns.
  * The low-level runs settle from the tone's start with a time constant
    of 15.8 ns at tt and 20.5 ns at ss -40 C, so 100 ns of settling left
    0.7% of the start at ss.
  * At full level the tones rectify a DC onto the 1 nF board coupling
    capacitors, which settles through the 50 ohm source with a time
    constant of about 70 ns and moves the switches' conductance while it
    does.  At 96 ns the output still carried 13% of the residual at tt and
    20% at ss, and a fit took part of it as the tone.

Fix
  Not made yet.  The study in the cancel accuracy note found settings
  that answer each cause: replica runs at reltol 2e-4 (0.1 to 0.3% off, as
  at 1e-4), a settling decay in every fit, and 100 pF couplings, whose
  rectified DC settles in about 7 ns.  Put into the bench with short
  windows, they cut a cancel run at tt from 2,609 to 1,482 CPU s, but the
  model's prediction fell 8.7 dB from the full-level run (1.2 dB before),
  the replica runs' short fits scattered by up to 1%, and a wobble in the
  first mismatch sample's SI record threw the short fit by 10 to 25%.  The
  bench keeps its settings until the model carries the full-level
  compression of the SI path and the VM, and the windows stay long enough
  to average the replica runs' error.  Runs at two low levels at tt put
  that compression at about 1% of the SI in the VM, and with it the
  prediction came within 0.2% of the SI of the full-level run.

The noise equivalent put the 0.15 GHz gain 3.2 dB below the circuit's
=====================================================================

Failure
  The nf deck of commit fc77557, with the print of the gain that its
  equivalent implies (added in commit d49ffef), gave 25.79 and 25.65 dB of
  conversion gain at a 0.15 GHz LO at tt, -40 and 85 C.  The gain bench
  run as a transient at 0.15 GHz (``--at flo=0.15e9 --at step=40n``, tt,
  extracted I path, the same cells) read 28.96 and 28.92 dB.  At 1 GHz
  the two came within 0.3 dB (29.01 and 28.87 dB against 29.02 and 28.58
  dB).  The 0.15 GHz noise figure, which set the nf row at every corner
  (12.86 and 12.99 dB at tt, against 10.80 and 10.90 dB at 1 GHz), was
  referred to a source share 3.2 dB too small.

Cause
  The equivalent gave each sum node the conductance C (1 - exp(-x)) / T of
  a held capacitor, which assumes that the node starts each on-time at its
  held value.  The TIA drains the node through the whole period and holds
  only its mean at the virtual ground, so the node starts each on-time
  below its mean and takes more charge.  With the drain in the periodic
  state the drawn path loses 0.36 dB from current mode at 0.15 GHz, where
  the held capacitor lost 3.9 dB.  A stepped period with an ideal drain
  (the model's tests) agrees with the closed form, and an ideal-switch
  transient with a 1 MHz, 300-times amplifier lost 0.8 dB between 1 and
  0.15 GHz.

Fix
  model.drained_window holds the periodic state, and the nf deck, the
  post script's folding factor and the model's gain all use it.  Its
  baseband conductance carries the whole thermal noise of the switch and
  source, so the equivalent has no noiseless branch.  The nf bench now
  prints the gain of its equivalent at each carrier, and ``make s4``
  compares it with the transient at tt, ss and ff (doc/s4_transient.rst).
  At tt, ss and ff the equivalent now stands 0.21 to 0.37 dB above the
  transient at 0.15 GHz and 0.48 to 1.49 dB above it at 1 GHz (commit
  3b36f7f).  At 1 GHz the model's current-mode gain from the block runs
  also reads 29.65 dB at tt, 27 C, against the transient's 28.78 dB.  The cause of that gap (the LO's 40 ps edges, the
  capacitance at rf) was not measured.  C_BB was doubled to 28.8 pF a side
  on the old figure (design failure note: noise figure at a 0.15 GHz LO
  with 14 pF of C_BB), and stays, because rx_path is drawn with it.

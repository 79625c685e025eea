Noise figure at a 0.15 GHz LO with 14 pF of C_BB
================================================

Failure
  With the OTA's noise cut, the nf bench still read 15.3 dB at ff 85 C,
  set by the 0.15 GHz carrier, about 4 dB worse than at 1 GHz.

Cause
  At 0.15 GHz a switch is on for 1.67 ns, while (R_s + R_sw) C_BB was
  0.85 ns with 14.4 pF.  The mixer then moves from current mode towards
  sampling: its baseband conductance falls and more of the source noise
  folds from the LO harmonics (folding factor 1.55 against 1.24).

Fix
  C_BB is 28.8 pF a side, so the on-time against RC is 0.98 at 0.15 GHz
  and the folding factor 1.32.  The nf bench then reads 12.9 dB at ff
  85 C, and the larger C_BB also lowers the feedback factor at high
  frequency, so both loop margins rose slightly.  The first sizing of 10 to
  20 pF was set for the 1 GHz carrier only.

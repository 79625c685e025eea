The nf bench took the source's noise at the die's temperature
=============================================================

Failure
  The nf bench ran its 50 ohm source shares at the corner's temperature,
  so at 85 C the source made 358/290 of the noise of the noise figure's
  290 K source, and at -40 C 233/290 of it.  At tt, with the drained
  equivalent of commit d49ffef, the band noise figure read 10.75 dB at
  85 C and 10.66 dB at -40 C, against 11.57 and 9.84 dB with the sources
  at 290 K.

Cause
  ngspice gives a resistor the circuit's temperature unless the instance
  names its own.  The source resistors stand for the antenna side's
  50 ohm and the replica's attenuator, which are not on the die.  The
  first fix (commit f382537) gave each source share temp=16.85, but ngspice
  45 then made the resistor's noise at 16.85 C plus 300.15 K, 317 K (a
  lone 200 ohm resistor gave 1.871 nV/rtHz against 1.790 nV/rtHz at
  290 K), and the bench read 11.22 and 9.51 dB.

Fix
  The deck reads the die's temperature from a noiseless thermometer
  resistor (1 kohm, tc1 = 1e-3) after the operating point, and sets each
  source share's dtemp so that it sits at 16.85 C, before each noise run.
  A lone resistor set this way gave 1.790 nV/rtHz.  The deck writes the
  die's temperature and the offset beside each noise run, and the post
  script fails a run whose sources are not at 290 K.  The switches, the
  OTA and the feedback resistors keep the corner's temperature.

The common mode cycles at start-up with a large CMFB capacitor
===============================================================

Failure
  With the CMFB compensation capacitor at twelve units (21.6 pF) and the
  CMFB amplifier at 20 uA, ``signoff sim signoff/delmix.toml startup
  --corner ss -j 1`` on the extracted I path gave settle_us of 2.82 us at
  -40 C and a failing 1000 at 85 C, against at most 2 us.  At 85 C the TIA
  outputs swung between 0.03 V and 1.71 V together with a period of about
  2 us and never settled.  The stability bench at ss gave 50.8 and 55.0
  degrees of CMFB phase margin, so the small-signal loop was stable.

Cause
  Slewing.  The CMFB amplifier can move the compensation capacitor at only
  its tail current, 20 uA into 21.6 pF or about 0.9 V/us.  While it slews,
  the resistor's zero does nothing, and the loop is two integrators (the
  compensation capacitor and the Miller stage), so the outputs overshoot to
  the rails each way.  Trials on the extracted netlist at ss 85 C gave
  1.65 us with four units and a limit cycle with eight and twelve.

Fix
  The CMFB amplifier runs at 60 uA (xpctail 12/0.5 um) with a res_high_po
  of about 3 kohm in series with each input device's source, sized to bring
  its transconductance back near the value at 20 uA, and the capacitor is eight
  units (14.4 pF).  The slew rate is 4.2 V/us.  On commit 27bbfd7 the
  startup bench at ss gave 1.59 us at -40 C and 1.69 us at 85 C on the
  extracted path.

  Commit c419961 took the source resistors out again, lengthened the CMFB
  pair to 8/2 um and grew the capacitor to twelve units, to hold the
  outputs' common mode at vcm (see the failure note "The outputs' common
  mode leaves vcm at ff with mismatch").  The startup bench then gave
  1.71 and 1.88 us at ss -40 and 85 C on the extracted path.

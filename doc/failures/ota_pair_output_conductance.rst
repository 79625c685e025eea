The input pair's output conductance held the OTA gain at 44 dB
==============================================================

Failure
  With the LO stopped, the OTA's differential gain inside the I TIA was
  44.1 dB at tt 27 C, 45.9 dB at ss -40 C and 34.4 dB at ff 85 C, against
  the 60 dB that the virtual ground needs.

Cause
  At tt the first stage saw 0.97 mS at each first-stage output, of which
  0.89 mS was the output conductance of the 0.5 um lvt input pair.  The
  degenerated loads and the trim devices gave under 0.08 mS, so longer loads
  or trims could not help.  The second stage is loaded by R_F and the next
  stage (about 0.6 mS), which held its gain near 11.  A cascode on the pair
  gave 63 dB at tt and 75 dB at ss -40 C, but at ff 85 C the tail sits only
  0.33 V above the first-stage outputs, so the pair, the cascode and the
  loads all left saturation and the gain fell to 35 to 49 dB.  The cascoded
  versions also found a latched state at ss -40 C.

Fix
  The pair went to L = 2 um at the same width, the second stage to 640/1
  and 480/0.9 devices (1.1 mA a side at tt, from 0.92 mA) and the Miller
  capacitors to 33 by 33 um.  With 30 by 30 um (and 260/4 loads) the TIA
  loop margin was 54.4 degrees at ss 85 C, and 33 by 33 um gave 61.4.  The
  loads and trims kept their sizes.  260/4 loads with 80/2 trims gave about
  2 dB more, but the trims loaded the CMFB output (21 degrees of CMFB margin
  at ss 85 C) and the stability bench's operating point stopped converging
  at ss -40 C.  The hot corners stay below 60 dB (see the OTA note).

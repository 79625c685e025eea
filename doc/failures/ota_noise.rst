OTA first-stage noise dominates the noise figure
================================================

Failure
  The first nf run at tt gave 19.5 dB at a 1 GHz LO and 23.8 dB at
  0.15 GHz (at -40 C) against the 15 dB limit.

Cause
  The noise breakdown of the .noise run put about 69% of the output noise
  in the OTA's first-stage NMOS loads (48/1), mostly flicker noise, 13% in
  the input pair and 8% in the CMFB trim devices.  The loads were sized for
  headroom and CMFB range, at a gm close to the input pair's.

Fix
  FIX_TEXT

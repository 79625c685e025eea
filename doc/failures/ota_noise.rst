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
  The input pair grew to 1920 um a side (two instances each) for about
  14 mS, the loads became 130/2 devices on 300 ohm source resistors, which
  cut their flicker noise at the first-stage output by about 1 + gm R, and
  the second stage went to L = 0.6 for its flicker noise at ff.  The load
  share of the noise fell from 69% to about 5%.  The CMFB trim devices kept
  their short, undegenerated form: a degenerated trim left the TIA stuck low
  or swinging rail to rail at ss -40 C, and a 40/1 trim took the CMFB margin
  to 35 degrees at ff -40 C.  With C_BB raised as below, the nf bench reads
  11.4 to 12.9 dB over the six corner and temperature points (schematic,
  runs of benches/nf.sp per corner during design).

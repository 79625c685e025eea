The CMFB loop loses its margin on the extracted I path
======================================================

Failure
  The stability bench at tt 85 C gave a CMFB loop phase margin of 54.8
  degrees on the schematic and 41.1 degrees on the first extracted
  rx_path, under the 45 degrees that the specification asks.  The
  differential margin did not move (71.0 and 71.5 degrees).

Cause
  The extracted wiring capacitance.  The same extracted netlist with every
  wiring capacitor removed gave 56.5 degrees.  Removing only the capacitors
  on the CMFB's own nodes (cm_sense, cmfb, cref, ctail, cmfb_zero and the
  sense resistor taps) gave 49.3 degrees, and removing only those on fb
  and out gave 49.2 degrees.  Those on the tail (1.4 pF, most of it the
  input pair's well) or on the first-stage outputs and Miller nodes moved
  the margin by 1 degree or less, and no single group on fb and out (their
  coupling to the sum nodes through C_F's fringe, or to the supplies) moved
  it by more than 1.5 degrees.

Fix
  The layout was changed to shorten the CMFB nodes: inner nets join on
  spines beside the rows they use instead of the cell's edges, the CMFB row
  sits next to the first-stage loads, and the CMFB mirror stays within one
  channel.  cmfb fell from 97 to 65 fF and cref from 74 to 41 fF, and the
  margin at tt 85 C rose to 42.8 degrees.  Over tt, ss and ff at -40 and
  85 C the extracted path gives 37.8 to 43.7 degrees, so the margin is
  still under 45 degrees.  The rest must come from the CMFB's
  compensation, which the OTA sets and which must be designed against the
  extracted I path.

The CMFB loop loses its margin on the extracted I path
======================================================

Failure
  The stability bench at tt 85 C gave a CMFB loop phase margin of 54.8
  degrees on the schematic and 41.1 degrees on the first extracted
  rx_path, under the 45 degrees that the specification asks.  The
  differential margin did not move (71.0 and 71.5 degrees).  The layout of
  the redesigned OTA (input pair at L = 2 um, replica load bias) lost as
  much: 55.7 to 59.0 degrees on the schematic, 40.6 to 45.4 degrees
  extracted over tt, ss and ff at -40 and 85 C.

Cause
  The extracted wiring capacitance.  The same extracted netlist with every
  wiring capacitor removed gave 56.5 degrees.  Removing only the capacitors
  on the CMFB's own nodes (cm_sense, cmfb, cref, ctail, cmfb_zero and the
  sense resistor taps) gave 49.3 degrees, and removing only those on fb
  and out gave 49.2 degrees.  Those on the tail (1.4 pF, most of it the
  input pair's well) or on the first-stage outputs and Miller nodes moved
  the margin by 1 degree or less, and no single group on fb and out (their
  coupling to the sum nodes through C_F's fringe, or to the supplies) moved
  it by more than 1.5 degrees.  The loop's phase stays near -150 degrees
  from 1 to 10 MHz on the extracted path, against -135 degrees at 10 MHz
  on the schematic, so the compensation zero near 7 MHz came too late to
  recover it before the crossover near 30 MHz.

Fix
  In the layout the cmfb net is dropped on met3 from a CMFB drain pin
  straight onto its track above the first-stage loads, instead of running
  out to a spine at the edge of the rows, which took its wiring from 65 to
  45 fF.  In the OTA the compensation capacitor grew from four to eight
  units of 30 x 30 um (7.2 to 14.4 pF) with the same resistor, which
  moves the zero from about 7.5 to 4 MHz, and the CMFB amplifier runs at
  60 uA instead of 20 uA with a source resistor of about 3 kohm on each
  input device, sized to bring its transconductance back near its former
  value.

  The size came from trials on the extracted netlist of the first drawing
  of this OTA (41.1 degrees as drawn at tt -40 C), in decks that are not
  kept.  At tt -40 C, twice the capacitor gave 47.8 degrees, three times
  50.2 and four times 51.5, while a larger resistor (1.5 and 2 times) or
  half the resistor with twice the capacitor lost margin.  Removing the
  wiring capacitors of cmfb alone gave 2.7 degrees more at four times the
  capacitor.  Three times the capacitor at 20 uA, drawn, held 50.8 to 56.5
  degrees but made the common mode cycle at start-up (see the failure note
  "The common mode cycles at start-up with a large CMFB capacitor").  At
  ss -40 C the degenerated amplifier at 60 uA gave 45.9 degrees with four
  units, 51.1 with eight and 53.0 with twelve.

  As drawn on commit 27bbfd7 the extracted path gives 50.5 to 55.8 degrees
  over tt, ss and ff at -40 and 85 C, and the schematic 60.3 to 66.0
  degrees.  The differential margin did not change.  The rx_path layout
  note has the table under Results.

  Commit c419961 took the source resistors out again, lengthened the CMFB
  pair to 8/2 um and grew the capacitor to twelve units (see the failure
  note "The outputs' common mode leaves vcm at ff with mismatch").  The
  extracted path then gives 46.7 to 52.3 degrees over tt, ss and ff at -40
  and 85 C.

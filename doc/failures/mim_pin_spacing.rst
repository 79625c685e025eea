Pins too close to the MIM plates and narrow straps
==================================================

Failure
  The first DRC run of rx_path gave 48 capm.2b_a errors in the kit's KLayout
  deck and 288 capm.11 errors in Magic's rules at every MIM capacitor, and
  met2 spacing errors at the 1 um devices (lo_driver's first nfet, pup_p and
  pup_n).

Cause
  The via from each plate's met4 lead down to its met3 pin sat 1 um above
  the bottom plate, where the rules ask 1.2 um from the bottom plate and
  1.34 um from the capm layer.  In a device with 1 um fingers the source and
  drain straps sat 0.5 um apart, so the drain strap ran 0.09 um under the
  via pad at the end of the source strap.

Fix
  The plate vias sit 2 um above the bottom plate, and the straps sit at
  least 0.3 um from the device centre, which leaves 0.19 um to the via pads.

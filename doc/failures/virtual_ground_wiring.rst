The extracted I path shows an output offset with the LO running
===============================================================

Failure
  With the LO running at 0.5 GHz and no tone at tt 27 C, the whole channel
  on the extracted rx_path settled at a differential output offset of
  -17.4 mV on the I outputs and -15.6 mV on the Q outputs, on the layout
  of commit bb3492d.  The schematic channel settles at 0.00 and -0.01 mV
  in the same deck.  Both instances use the same drawn cell, so the offset
  is the cell's own.

Cause
  The two halves of the cell were placed as mirror images, but not wired
  as mirror images.  Every device kept the generator's orientation, with
  its pins on its right, and the routing gave the p and n nets different
  tracks.

  - rf ran to one spine, at the right edge.  Its track passed beside the
    sum_n track across the whole right half of the LO channel, which gave
    rf 46.5 fF to sum_n against 30.8 fF to sum_p.
  - Over C_F the sum_p track lay between fb_n, its feedback net, and
    fb_p, the output of its own half, where sum_n lay next to its feedback
    net alone.  With the sum and fb spines side by side on both edges,
    sum_p carried 31.2 fF to fb_p, a positive feedback coupling, against
    13.3 fF from sum_n to fb_n.
  - ibias and vcm had one spine, on the right, so ibias ran beside sum_n
    (9.3 fF, none on sum_p) and beside out_n (51.8 fF against 40.8 fF on
    out_p).
  - The n-side switch had its gate pin on the far side of the device from
    its driver, so gate_n crossed over the switch and its rf and sum_n
    pins.

  These couplings load the two halves of the switching mixer unequally in
  each LO period.  How much of the offset each one gave was not
  separated.  Removing them together removed most of it.

Fix
  The layout script wires the halves as mirror images (see the rx_path
  layout document, "Wiring of the two halves").  Every MOS and resistor
  right of the axis, outside the CMFB row, is drawn mirrored.  A p/n pair
  that stays in its own half shares one track level, and a pair that
  crosses the axis takes levels in mirror order.  The port spines take the
  same order on both sides, with each sum spine between the supplies.
  Shared nets rise on both sides, and rf is labelled on its track at the
  axis.  The couplings of each sum node to rf, to the outputs and to ibias
  now agree within 1.6 fF, apart from the 280 fF that each sum node
  carries to the far output at the edges of the C_F plates, which in
  parallel with the 6 pF of C_F agree within 4.1 fF.

  The offset was measured with a 150 ns transient of the whole channel
  (both rx_path instances extracted, the vm and bias schematics, the
  board's LO phases at 2 ns, the SI and replica sources at zero
  amplitude, tt 27 C, reltol 1e-3 and a 20 ps maximum step), as the mean
  of the differential outputs over 140 to 148 ns.  The mean moves by less
  than 0.05 mV after 100 ns.  The deck is not kept.

  .. list-table::
     :header-rows: 1

     * - Layout
       - I offset
       - Q offset
       - CPU s
     * - commit bb3492d
       - -17.42 mV
       - -15.62 mV
       - 110
     * - commit 700a4f5, mirrored wiring
       - -1.00 mV
       - -1.06 mV
       - 94
     * - commit 700a4f5, schematic rx_path
       - 0.00 mV
       - -0.01 mV
       - 67

  CPU seconds are ngspice's analysis time of each run, one thread, on a
  shared machine.

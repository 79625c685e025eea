Vector modulator
================

The vector modulator (VM) is a second four-phase passive mixer.  Its four
switches connect rep to the nodes i_vm_p, q_vm_p, i_vm_n and q_vm_n on lo0,
lo90, lo180 and lo270, and four binary res_high_po DACs weight those nodes
into the virtual grounds of both TIAs by the code (a, b).  Each DAC half
has slices of 1, 2, 4, 8 and 16 unit resistors, and every unit and slice
is its own instance.  Each slice has three switches at its tap: straight to
its sum node, crossed to the other sum node, and to the dump node.  The
decoder turns on the straight or crossed switch of each set bit by the
sign, and the dump switch of each clear bit (the bit's complement,
``a4_b`` to ``b0_b``).  tools/vm_cells.py writes cells/vm.spice and
cells/vm_dac.spice (``make cells``).

Constant load and hold
----------------------

Every code leaves each VM node the same load: all 62 units of its two
DACs, each ending either on a virtual ground or on the dump node.  A slice
left open when off, as in the first cut, made the node's voltage fall as
slices were added, and the weight per step fell with the code (see the
design failure note on the replica weight droop).

Each VM node is held between its LO pulses by about 50 pF of
cap_mim_m3_1, half in each of its two DACs.  A held node carries the
downconverted replica at nearly its peak, where a resistive node carries
it for a quarter of the period only, so the replica needs about a quarter
of the slice conductance for the same node swing.  That conductance sets
the noise that the DACs add at the virtual grounds (see the design failure
note on the VM dump's noise).

The dump node is fed from vcm through a res_high_po filter of about
2 Mohm and decoupled by about 100 pF of cap_mim_m3_1 beside the VM.  No DC
current flows in the filter, so the node sits at the DC level of the
virtual grounds and no code changes the TIA's output offset.  The filter is
long because vcm comes from a divider of about 30 kohm: at start-up the
virtual grounds charge the dump through the slices, and vcm supplies at
most 0.3 uA (see the design failure note on the dump at start-up).  The sum of
the four VM nodes' baseband voltages is zero, so the dump carries only the
ripple of the off slices.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Size
     - Note
   * - VM switch, each phase
     - nfet_01v8_lvt
     - two fingers of 100/0.15 um, a lo_driver each
     - about 6 ohm at vcm
   * - Unit resistor
     - res_high_po
     - 0.69 by 10 um
     - about 5.1 kohm at tt
   * - Slice switches (straight, crossed, dump)
     - nfet_01v8_lvt
     - 8 um per unit of the slice, L 0.15 um
     - about 3% of the slice
   * - Hold capacitor, each VM node
     - cap_mim_m3_1
     - 2 x 14 of 30 by 30 um
     - about 50 pF
   * - Dump filter
     - res_high_po
     - 0.35 by 2000 um
     - about 2 Mohm
   * - Dump decoupling
     - cap_mim_m3_1
     - 56 of 30 by 30 um
     - about 100 pF

Replica level
-------------

The replica level is an operating condition per carrier band
(``REPLICA_BANDS`` in delmix/cancel_bench.py), set so that a -18 dBm SI
needs a code magnitude near 20 at tt, at most 27 at slow hot and at least
16 at fast cold.  The magnitude is the SI response at mid code over the
weight per step, both from low-level runs of the replica bench (benches/records.toml)
on the extracted I path with no mismatch sample.

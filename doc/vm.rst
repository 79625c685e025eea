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

Each VM node is held between its LO pulses by about 25 pF of
cap_mim_m3_1, half in each of its two DACs.  A held node carries the
downconverted replica at nearly its peak, where a resistive node carries
it for a quarter of the period only, so the replica needs about a third of
the slice conductance for the same node swing.  That conductance sets
the noise that the DACs add at the virtual grounds (see the design failure
note on the VM dump's noise).

The dump node is fed from vcm through a res_high_po filter of about
2 Mohm and decoupled by about 11 pF of cap_mim_m3_1 beside the VM.  No DC
current flows in the filter, so the node sits at the DC level of the
virtual grounds and no code changes the TIA's output offset.  Because the
VM nodes are held, the off slices carry little of the carrier, and the sum
of the four VM nodes' baseband voltages is zero, so a small decoupling is
enough.  The TIAs charge the hold and dump capacitors through the slices at
start-up, which bounds both: with 50 pF on each VM node and 100 pF on the
dump, the startup bench read 2.08 us at ss 85 C.  The filter is
long because vcm comes from a divider of about 30 kohm: at start-up the
virtual grounds charge the dump through the slices, and vcm supplies at
most 0.3 uA (see the design failure note on the dump at start-up).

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
     - 2 x 7 of 30 by 30 um
     - about 25 pF
   * - Dump filter
     - res_high_po
     - 0.35 by 2000 um
     - about 2 Mohm
   * - Dump decoupling
     - cap_mim_m3_1
     - 6 of 30 by 30 um
     - about 11 pF

Replica level
-------------

The replica level is an operating condition per carrier band
(``REPLICA_BANDS`` in delmix/cancel_bench.py), set so that a -18 dBm SI
needs a code magnitude near 20 at tt, at most 27 at slow hot and at least
16 at fast cold.  The magnitude is the SI response at mid code over the
weight per step, both from low-level runs of the replica bench (benches/records.toml)
on the extracted I path with no mismatch sample.

.. list-table::
   :header-rows: 1

   * - Carrier (GHz)
     - Corner
     - SI at mid code (mV)
     - Weight per step at -6 dBm (mV)
     - Code magnitude
   * - 0.5
     - tt 27 C
     - 1533.5
     - 77.05
     - 19.9
   * - 0.5
     - ss 85 C
     - 1598.5
     - 80.79
     - 19.8
   * - 0.5
     - ff -40 C
     - 1410.6
     - 71.53
     - 19.7
   * - 0.15
     - tt 27 C
     - 1519.0
     - 78.25
     - 19.4
   * - 1
     - tt 27 C
     - 1492.1
     - see the R2 record
     -

The responses are the magnitude of the (I, Q) output phasor referred to
full level, and the weight per step is taken at (18, 6).  They come from
the VM with 50 pF on each node and 100 pF on the dump (commit e7fa6f1, and
1a5ce84 for ss 85 C and ff -40 C, which holds the same cells), the tt SI at
0.5 GHz from the first pass of the cancel run at commit 1a5ce84.  Each was
run with ``signoff sim benches/records.toml replica --corner CORNER --at
temp=T --samples 0 --at flo=F`` and ``--at si=1`` or ``--at code_a=18
--at code_b=6``.  With the hold cut to 25 pF a node the weight at tt,
0.5 GHz read 76.06 mV, a magnitude of 20.2.  The magnitude moves less than
0.3 over corners.  A held VM node sees the replica's 50 ohm source as about
200 ohm against a load of about 82 ohm, so the replica current, like the
SI current, is set mostly by its source and hardly by the res_high_po
slices.  Every band therefore keeps -6 dBm.

.. list-table::
   :header-rows: 1

   * - Band (GHz)
     - Replica level (dBm, available)
   * - 0.15 to 0.3
     - -6
   * - 0.3 to 0.7
     - -6
   * - 0.7 to 1
     - -6

VM node swing
-------------

The swing bench (benches/vm_swing.sp in benches/records.toml) drives the
replica alone at its band's level, 10 MHz off the LO so that its 100 ns
window holds a whole beat, and prints the largest excursion of i_vm_p and
q_vm_n from the dump node's average.  At ss -40 C (1.71 V), where the VM
switches have the least overdrive, on commit 4fa1de8 with ``signoff sim
benches/records.toml swing --corner ss --at temp=-40 --samples 0 --at
flo=F --at rep_dbm=-6``:

.. list-table::
   :header-rows: 1

   * - Carrier (GHz)
     - Peak swing (mV)
     - Dump less virtual ground, average (mV)
   * - 0.15
     - 145.7
     - -3.6
   * - 0.5
     - 104.1
     - -3.8
   * - 1
     - 91.2
     - -4.9

Every node stays within the 200 mV that leaves the VM switches their
overdrive.  The node swings most at 0.15 GHz, where the hold decays most
between pulses.  The dump sits 4 to 5 mV below sum_i_p in these windows,
the same at every VM node, so its current reaches both ends of each TIA
alike and the CMFB takes it up.

Cancellation at 0.5 GHz
-----------------------

The cancel bench ran at each sign-off corner with its own CI SI phase, no
mismatch sample and the extracted I path, with ``signoff sim
signoff/delmix.toml cancel --corner CORNER --samples 0``.  The runs at
commit 1a5ce84 had 50 pF on each VM node, 100 pF on the dump and a filter
of about 14 kohm; the tt run was repeated on the VM as built.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - SI phase (degrees)
     - First code
     - Final code
     - Predicted (dB)
     - first_cancel_db
     - cancel_db
     - model_error_db
     - CPU (s)
   * - tt
     - 1a5ce84
     - 0
     - (-20, 5)
     - (-20, 5)
     - 32.77
     - 35.21
     - 35.21
     - 2.44
     - 2177
   * - ss
     - 1a5ce84
     - 45
     - (-9, 19)
     - (-9, 19)
     - 35.57
     - 31.70
     - 31.70
     - 3.87
     - 2185
   * - ff
     - 1a5ce84
     - 90
     - (4, 19)
     - (4, 20)
     - 32.47
     - 31.44
     - 32.05
     - 1.03
     - 2801
   * - tt
     - 4fa1de8
     - 0
     - (-21, 4)
     - (-20, 4)
     - 26.64
     - 26.89
     - 36.87
     - 0.25
     - 2250
   * - tt
     - 07064ec
     - 0
     - (-20, 4)
     - (-20, 4)
     - 36.88
     - 36.85
     - 36.85
     - 0.04
     - 1754
   * - ss
     - 07064ec
     - 45
     - (-10, 18)
     - (-10, 18)
     - 40.18
     - 32.59
     - 32.59
     - 7.58
     - 1809
   * - ff
     - 07064ec
     - 90
     - (3, 20)
     - (3, 20)
     - 36.30
     - 37.05
     - 37.05
     - 0.76
     - 1792

Every run met cancel_db of 24 dB, and the stretch of 27 dB.  The bench of
commit 07064ec, the one in the circuit, takes the model's SI and replica
responses at reltol 2e-4 and judges the linear prediction (design failure
note: the model misses the full-level depth at tt with the held VM); its
model_error_db meets 2 dB at tt and ff and reads 7.58 dB at ss
(-40 C, 1.71 V), where the agreement row is not judged.  The earlier
rows' predictions came from SI runs at reltol 1e-3.  On the extracted I path at tt 27 C, the gain bench read 28.76 dB and 33.9 mW and
the stability bench 65.3 degrees and 49.7 degrees of CMFB margin, both at
commit 1a5ce84 (50 pF hold, 100 pF dump) and not repeated on the VM as
built.  The startup bench read 1.62 to 1.84 us at tt,
1.74 to 1.97 us at ss and 1.42 to 1.53 us at ff, at -40 and 85 C (commit
4fa1de8).

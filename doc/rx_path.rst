rx_path layout
==============

rx_path, the I path of delmix (two mixer switches with their LO drivers,
and one TIA with its OTA, R_F, C_F and C_BB), is drawn by one Magic script,
layout/rx_path.tcl.  The script places the kit's own device generators
(the sky130 procedures that sky130A.magicrc loads), wires them with explicit
rectangles and vias, and writes build/layout/rx_path.gds.  The GDS is built,
never committed.

.. image:: rx_path.png
   :width: 300

Floorplan
---------

The cell is built as a stack of device rows, each centred on the vertical
axis of symmetry, with the p side of every differential pair left of the
axis and the n side mirrored on the right.  Each row has a routing channel
above it, with one horizontal met2 track for each net that the row uses.
Every device terminal rises to its track on met3, beside the device, so no
wire crosses a device.  A net that spans several channels joins on a
vertical met3 spine: nets of the p side on the left, nets of the n side on
the right, and every net shared by the two halves (the supplies, the tail,
ibias, vcm, nbias and cmfb_zero) on both sides.  Inner nets have their
spines just outside the rows they join, and the ports at the outer edges,
where each port is labelled on its spine.  rf has no spine.  It is
labelled on its track at the axis, between the two switches, where it
enters the cell.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Row
     - Contents
     - Notes
   * - 1
     - LO drivers, mixer switches
     - lo_p and lo_n with their drivers on the bottom edge, the two
       switches next to each other at the axis, where rf enters.
   * - 2 to 5
     - C_BB, 16 units of 30 x 30 um a side
     - sum_p units left, sum_n units right.
   * - 6
     - R_F and C_F
     - C_F units and R_F in the order p n R_p p n | n p R_n n p, so that
       each R_F sits among the C_F units of its own half, mirrored about
       the axis.
   * - 7, 8
     - Input pair
     - Four units of 480/2 um (48 fingers) a side, A B B A over B A A B
       (A is the p side), with a 20/2 um dummy at each end of each row,
       tied to the tail.  These two rows set the cell's width.
   * - 9
     - First-stage loads
     - Load resistors, loads, CMFB trim devices and pull-ups, mirrored.
   * - 10
     - CMFB
     - Sense resistors (four pieces a side), sense capacitors, the CMFB
       amplifier and its compensation resistor.
   * - 11
     - Second stage
     - Miller capacitors (33 x 33 um), nulling resistors and the output
       devices (480/0.9 and 640/1 um).
   * - 12
     - Bias and tail
     - The pair replicas at the ends of the row (prep_p left, prep_n
       right), the load bias mirrors, the bias reference and the tail.
   * - 13
     - CMFB compensation capacitors
     - Twelve units of 30 x 30 um on cmfb_zero.

The mixer current path (rf, sum_p, sum_n) and the supplies and tail use
2 um pins, tracks and spines, and the switch fingers carry a via array over
each half of the finger.  Every other net is 0.5 um wide.

Wiring of the two halves
~~~~~~~~~~~~~~~~~~~~~~~~

The two halves are wired as mirror images, so that each sum node sees the
same couplings to rf, to the outputs and to the bias lines.

- Every MOS and resistor right of the axis is drawn mirrored, with its
  gate on its right and its source, drain and body pins on its left, or
  with the low end of a resistor leaving on the left.  The CMFB row keeps
  the generator's orientation throughout, because its amplifier is not a
  mirrored pair and the drop of cmfb (below) depends on its pins.  The MIM
  capacitors keep their orientation in every row.
- In each channel, a p/n pair whose nets stay in their own halves shares
  one track level, the p net left of the axis and the n net right of it.
  The pair of a row that crosses the axis (the sum and fb nets over C_F,
  and x and sum over the input pair) takes one level below and one above
  the shared levels, in mirror order, so that each net has its partner's
  neighbours.  In the two input pair channels the wider net of each pair
  takes the lower level, so the two channels swap their halves.
- The port spines take the same order on both sides, from the rows
  outwards: lo, vss, sum, vdd, fb, out, ibias, vcm.  Each sum spine runs
  between the two supplies, away from the bias lines and from the output
  of its own half.

A pair that shares a level has tracks of equal length, and the couplings
of the two sum nodes now agree within a few femtofarads.  The table
compares the couplings between signal nets in build/layout/rx_path.sim.spice
before (commit bb3492d) and after (commit 700a4f5) the mirrored wiring.

.. list-table::
   :header-rows: 1

   * - Coupling, p half and n half
     - p half before
     - n half before
     - p half after
     - n half after
   * - sum_p to rf, sum_n to rf
     - 30.8 fF
     - 46.5 fF
     - 30.4 fF
     - 30.4 fF
   * - sum_p to fb_p, sum_n to fb_n
     - 31.2 fF
     - 13.3 fF
     - 7.6 fF
     - 6.0 fF
   * - sum_p to ibias, sum_n to ibias
     - none
     - 9.3 fF
     - 0.9 fF
     - 0.9 fF
   * - out_p to ibias, out_n to ibias
     - 40.8 fF
     - 51.8 fF
     - 41.0 fF
     - 41.0 fF
   * - gate_p to sum_p, gate_n to sum_n
     - 3.8 fF
     - 4.0 fF
     - 4.7 fF
     - 4.7 fF
   * - gate_p to rf, gate_n to rf
     - 3.4 fF
     - 5.0 fF
     - 3.4 fF
     - 3.4 fF
   * - sum_p to x_n, sum_n to x_p
     - 12.4 fF
     - 23.8 fF
     - 8.1 fF
     - 4.9 fF
   * - x_p, x_n, all couplings
     - 653 fF
     - 723 fF
     - 633 fF
     - 686 fF

The output of a half is the fb port on the other side of its C_F (sum_p
reaches fb_n through C_F and R_F), so a coupling from sum_p to fb_p is
positive feedback.  rf now carries 77 fF of wiring, down from 116 fF,
because its track no longer runs to a spine at the right edge beside
sum_n.

The OTA is described by a table in the script (device, generator,
width, length, fingers and nets) and by its rows.  When the amplifier
changes, you edit that table and the OTA rows, and the wiring follows.

The CMFB output (cmfb) has no spine.  It is dropped on met3 from the drain
pin of a CMFB device in row 10 straight onto its track above row 9, at the
first such pin with no pin of row 9 beside it.  A spine would take the net
to the edge of rows 9 and 10 and back, and the common-mode loop is
sensitive to the capacitance on this node.  The script stops with an error
if no clear place is found, for example after the rows are reordered.

The LO row takes its tracks from the outer pins inwards, where every other
row takes them in the order its pins appear.  The two drivers then share
mirrored track levels below the gates, the sum nodes and rf, and no driver
stub climbs past a mixer track.  In pin order the n-side driver had the top
tracks, its inner nodes carried up to 6 fF more than the p side's, and its
gate pulse collapsed at ss 85 C.  Each inner driver node now carries 19 to
29 fF, and the two sides agree within 0.1 fF (within 3 fF before the
mirrored wiring).

Each CMFB sense resistor is drawn as four pieces of l = 25 um in series.
LVS merges them into the schematic's l = 100 um resistor, and the extracted
netlist carries the four pieces, with three more contact ends (about 1% of
the 46 kohm).

Results
-------

The figures below come from the layout of commit 700a4f5, with its
mirrored wiring, on the extracted layout unless the table says schematic.
DRC ran in Magic's full rule deck (drc(full)) on build/layout/rx_path.gds,
and LVS in ``signoff extract signoff/rx_path.toml rx_path``.  The kit's
KLayout deck and the sign-off's pex rows were not run on this layout by
hand.  The sign-off run of a fresh clone of commit 5b48872, which carries
this wiring and the CMFB devices of commit c419961, passed drc, lvs and
pex and read 278,157 um2 and 11,226 fF in rx_path.area_um2 and
rx_path.wiring_fF.  The earlier layout of commit aad4903 read 296,725 um2
and 10,843 fF there.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, Magic's full rules
     - no errors
   * - LVS against cells/rx_path.spice
     - match (the pair's dummies are dropped as shorted devices)
   * - Area, bounding box of the GDS
     - 279,387 um2 (559 x 500 um)
   * - Wiring capacitance, every capacitor in build/extracted/rx_path.spice
     - 10,937 fF in all

The area grew from 165,386 um2 with the first OTA, because the input pair's
2 um length makes each 480 um unit about 120 um wide, so the pair rows are
512 um wide.  The mirrored wiring took 31 um off the height, because each
pair that stays in its own half now shares one track level.  The same sum
of capacitors gives 10,837 fF on the layout of commit bb3492d, so the
mirrored wiring adds about 100 fF, most of it on ibias, vcm and the
supplies, whose tracks now run to a spine on each side.  Most of the wiring
capacitance sits on a few nets.  The figures below sum every extracted
capacitor on the net in build/layout/rx_path.sim.spice, which carries the
same capacitors as build/extracted/rx_path.spice.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Where it comes from
   * - sum_p, sum_n
     - 2.67 pF each
     - 1.64 pF to vss at the edges of the C_BB plates (11% of C_BB),
       0.43 pF to the tail and 0.2 pF to x at the input pair, and 0.28 pF
       to the far side's fb at the edges of the C_F plates.
   * - tail
     - 2.87 pF
     - The input pair's wells (1.6 pF to vss) and the pair's own stripes.
   * - x_p, x_n
     - 0.63 and 0.69 pF
     - Mostly the pair's stripes (0.2 pF to sum, 0.15 to 0.17 pF to the
       tail).
   * - fb_p, fb_n
     - 0.36 pF each
     - C_F's plate edges.
   * - out_p, out_n
     - 0.2 pF each
     - The second stage's stripes and the Miller row's wiring.
   * - rf
     - 77 fF
     - The switches' drains and the rf track between them (117 fF with
       the rf spine at the right edge).
   * - cmfb
     - 45 fF
     - 65 fF before it was dropped onto its track (see Floorplan).
   * - cm_sense
     - 62 fF
     - 28 fF of it to fb_p and fb_n, which is in parallel with the sense
       capacitors.

The TIA loop margins of the stability bench.  The extracted runs are on
commit 700a4f5, from ``signoff sim signoff/rx_path.toml stability --corner
tt -j 1`` and ``signoff sim signoff/delmix.toml stability --corner ss``
(and ``--corner ff``), which run the same deck on the extracted rx_path.
The schematic runs are ``signoff sim signoff/rx_path.toml stability
--corner CORNER -j 1 --schematic`` on commit 27bbfd7, and use
cells/rx_path.spice with no wire estimates.  CPU seconds are ngspice's
analysis time of each run, one thread, on a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - tia_pm, schematic
     - tia_pm, extracted
     - cm_pm, schematic
     - cm_pm, extracted
     - CPU s, schematic
     - CPU s, extracted
   * - tt -40 C
     - 60.1
     - 60.4
     - 61.1
     - 51.0
     - 40.5
     - 26.4
   * - tt 85 C
     - 59.6
     - 60.2
     - 65.3
     - 55.4
     - 12.4
     - 19.1
   * - ss -40 C
     - 63.8
     - 64.0
     - 62.3
     - 51.3
     - 56.3
     - 97.5
   * - ss 85 C
     - 62.1
     - 62.5
     - 65.4
     - 55.3
     - 14.0
     - 21.7
   * - ff -40 C
     - 56.5
     - 57.0
     - 60.3
     - 51.0
     - 20.0
     - 18.4
   * - ff 85 C
     - 57.5
     - 58.1
     - 66.0
     - 56.2
     - 13.9
     - 12.9

Both margins hold on the extracted path at every corner and temperature.
tia_pm (at least 55 degrees) holds by 2.0 degrees at ff -40 C, and cm_pm
(at least 45 degrees) by 6.0 degrees at tt -40 C.  The mirrored wiring
moved tia_pm by less than 0.1 degree and raised cm_pm by 0.3 to 0.6
degree against commit aad4903.  The extracted CMFB margin is still 9.3 to
11.0 degrees under the schematic's (see the failure note
"The CMFB loop loses its margin on the extracted I path").

On commit c419961, whose CMFB amplifier has a longer pair, no source
resistors and twelve compensation units, the extracted margins are 60.3,
63.9 and 56.9 degrees (tia_pm) and 47.4, 48.3 and 46.7 degrees (cm_pm) at
tt, ss and ff at -40 C, and 60.2, 62.5 and 58.4 (tia_pm) and 51.8, 52.2 and
52.3 (cm_pm) at 85 C.  cm_pm now holds by 1.7 degrees at ff -40 C.  The
OTA note has these runs.  ``signoff sim signoff/rx_path.toml stability
--corner tt -j 1`` matched the layout to the schematic on that commit, and
a batch run of Magic's full DRC rules on build/layout/rx_path.gds counted
no errors.  The KLayout deck and pex were not run on it.

A whole-channel bench takes the extracted I path (both instances) from
signoff/delmix.toml.  On commit aad4903 ``signoff sim signoff/delmix.toml
startup --corner ss -j 1`` gave settle_us of 1.59 at -40 C and 1.69 at
85 C (at most 2 us), in 15.7 and 9.4 CPU seconds, and ``signoff sim
signoff/delmix.toml nf --corner ff -j 1`` gave 13.42 dB at -40 C and
13.68 dB at 85 C (at most 15 dB), in 0.6 and 0.3 CPU seconds.  No other
corner of these benches, and neither the gain nor the cancel bench, was
run on that layout.

On commit 700a4f5 ``signoff sim signoff/delmix.toml gain --corner ss -j 2``
gave gain_db of 28.96 dB at -40 C and 28.31 dB at 85 C (at least 22 dB),
in 480 and 360 CPU seconds, and power_mw of 19.4 mW at ss -40 C (at most
40 mW) in a third run of 416 CPU seconds.  Commit cf2b78e, before the
mirrored wiring, gave 29.1 and 28.1 dB.  The startup, nf, cancel and
vground benches were not run on this layout.

Output offset
~~~~~~~~~~~~~

With the LO running and no tone, the whole channel settles at a small
differential output offset on the extracted I path.  The figures come from
a 150 ns transient of the whole channel at tt 27 C, with the board's LO
phases at 2 ns (0.5 GHz), the SI and replica sources at zero amplitude,
code (16, 16), reltol 1e-3 and a 20 ps maximum step.  Both rx_path
instances are extracted, and the vm and bias cells are schematics.  Each
figure is the mean of the differential output over 140 to 148 ns, which
moves by less than 0.05 mV after 100 ns.  The deck is not kept.

.. list-table::
   :header-rows: 1

   * - rx_path
     - out_i_p - out_i_n
     - out_q_p - out_q_n
     - CPU s
   * - Schematic, commit 700a4f5
     - 0.00 mV
     - -0.01 mV
     - 67
   * - Extracted, commit bb3492d
     - -17.42 mV
     - -15.62 mV
     - 110
   * - Extracted, commit 700a4f5, mirrored wiring
     - -1.00 mV
     - -1.06 mV
     - 94

The failure note "The extracted I path shows an output offset with the LO
running" gives the couplings that caused it.

What is rough
-------------

- The MIM capacitors keep the generator's orientation, with the bottom
  plate's contact on their right, and so does every device of the CMFB
  row.  Over C_F and the Miller row the two halves are therefore not
  exact mirror images, and cz_n carries 3.2 fF to out_n against 1.3 fF
  from cz_p to out_p.
- x_n carries 53 fF more wiring than x_p (686 against 633 fF), mostly to
  the tail and vss in the input pair rows, and sum_p carries 8.1 fF to x_n
  against 4.9 fF from sum_n to x_p.  Their source was not found.
- R_F is one resistor a side, not split into pieces between every C_F
  unit, so its two sides are mirrored but not common-centroid.
- The sum nodes reach the input pair through the left and right spines,
  past the C_BB and C_F rows, rather than by a short direct wire.
- The input pair rows are nearly twice as wide as the other rows.  Units of
  fewer, wider fingers would narrow them, but the extracted devices would
  then fall in another bin of the kit's model than the schematic's 10 um
  fingers.
- Magic hands a node's junction areas to the devices on it in its own
  way, not each device its own diffusion.  On x_p the input pair's drain
  area (about 280 um2) is carried by the 4 um pull-up, whose body is vdd,
  while on x_n the pair carries it with its body on the tail, so the
  simulated junction capacitance of x sits on different terminals on the
  two sides.  Its effect on the margins and on the remaining 1 mV of
  offset was not measured.
- Supply pins of the devices are 0.5 to 2 um wide and not sized for
  current density, and no antenna check was run.
- Magic writes the extracted capacitors in a different order from one
  extraction to the next, and a few values differ in their last digit
  (57.67566 against 57.67564 fF on out_p to vdd in two fresh clones of
  commits 5b48872 and 1210b89, which draw the same layout).  The simulated
  netlist therefore differs in order between runs, and the benches' figures
  can move by as much as ngspice's tolerances allow.  layout/simnetlist.py
  does not sort or round them yet.

How you run it
--------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - Draws build/layout/rx_path.gds in Magic, extracts it and joins
       each device's fingers into build/layout/rx_path.sim.spice, in
       about a minute.
   * - ``make picture``
     - Redraws doc/rx_path.png from the GDS with KLayout.
   * - ``signoff extract signoff/rx_path.toml rx_path``
     - Matches the layout against cells/rx_path.spice in about 20 s and
       writes build/extracted/rx_path.spice.
   * - ``signoff run signoff/rx_path.toml --only drc,lvs,pex``
     - DRC in the kit's KLayout deck and Magic's full rules, LVS and
       extraction, in about 65 s.
   * - ``signoff sim signoff/rx_path.toml stability --corner tt -j 1``
     - TIA loop margins on the extracted I path.

signoff/rx_path.toml lists rx_path alone with its layout, extracted with
capacitance only, because Magic extracts no inductance.  signoff/delmix.toml
gives rx_path the same layout, so every whole-channel bench simulates the
extracted I path (both the I and the Q instance), and the schematic's wire
load estimates are gone.  The build folder must hold the layout before
either configuration runs, so you run ``make layout`` first.

Planted faults
--------------

Each planted fault of the OTA changes cells/ota.spice and the OTA table of
layout/rx_path.tcl alike, so that the drawn cell carries the slip and LVS
still matches, and its entry builds the layout again (``build = "make
layout"``).

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Result at ss, -40 and 85 C
   * - miller_quarter
     - Miller capacitors cut to a quarter of their area
     - pm_deg 22.6 and 18.1 degrees (cm_pm_deg 24.0 and 28.9), in 35.6
       and 11.6 CPU seconds
   * - cmfb_uncompensated
     - CMFB compensation resistor and capacitors left out
     - cm_pm_deg -39.5 and -32.5 degrees, in 37.7 and 13.3 CPU seconds
   * - pair_gate_crossed
     - Gate of one p-side pair unit wired to sum_n
     - LVS fails (the p side has one pair unit too few and sum_n one gate
       too many), and pex refuses the netlist.  DRC passes.

Each was applied to a copy of commit aad4903 with ``make layout`` run
there.  On commit f7f23a0 (the CMFB of commit c419961) the two OTA
faults, applied and built the same way, read pm_deg 22.5 and 18.1 degrees (miller_quarter) and
cm_pm_deg -49.8 and -45.3 degrees (cmfb_uncompensated) at ss -40 and
85 C.  The two OTA faults were run with ``signoff sim signoff/delmix.toml
stability --corner ss -j 1``, and their patched layouts pass LVS.  The
layout fault was run with ``signoff run signoff/rx_path.toml --only
drc,lvs,pex``.  The sign-off's own fault runs, which repeat each row at
every corner, were not run.

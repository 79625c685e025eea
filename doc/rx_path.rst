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
the right, and the supplies and the tail on both sides.  Inner nets have
their spines just outside the rows they join, and the ports at the outer
edges, where each port is labelled on its spine.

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
     - C_F units interleaved p n p n | n p n p, R_F of each side at the
       ends of the row.
   * - 7, 8
     - Input pair
     - Four units of 480 um a side, A B B A over B A A B (A is the p side),
       with a dummy at each end of each row, tied to the tail.
   * - 9
     - First-stage loads
     - Load resistors, loads, CMFB trim devices and pull-ups, mirrored.
   * - 10
     - CMFB
     - Sense resistors (four pieces a side), sense capacitors, the CMFB
       amplifier and its compensation resistor.
   * - 11
     - Second stage
     - Miller capacitors, nulling resistors and the output devices.
   * - 12
     - Bias and tail
     - Bias reference, load bias, tail and the latch-release devices.
   * - 13
     - CMFB compensation capacitors
     -

The mixer current path (rf, sum_p, sum_n) and the supplies and tail use
2 um pins, tracks and spines, and the switch fingers carry a via array over
each half of the finger.  Every other net is 0.5 um wide.

The OTA is described by a table in the script (device, generator,
width, length, fingers and nets) and by its rows.  When the amplifier
changes, you edit that table and the OTA rows, and the wiring follows.

Each CMFB sense resistor is drawn as four pieces of l = 25 um in series.
LVS merges them into the schematic's l = 100 um resistor, and the extracted
netlist carries the four pieces, with three more contact ends (about 1% of
the 46 kohm).

Results
-------

The figures below come from the layout of commit 347be54 (later commits
draw the same geometry), from ``signoff run signoff/rx_path.toml --only
drc,lvs,pex`` and from ``signoff sim`` runs of one bench at one corner, on
the extracted layout unless the table says schematic.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no errors
   * - LVS against cells/rx_path.spice
     - match (the pair's dummies are dropped as shorted devices)
   * - Area, rx_path.area_um2
     - 165,386 um2 (317 x 521 um)
   * - Wiring capacitance, rx_path.wiring_fF
     - 7,850 fF in all

Most of the wiring capacitance sits on a few nets.  The figures below sum
every extracted capacitor on the net in build/extracted/rx_path.spice.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Where it comes from
   * - sum_p, sum_n
     - 2.2 pF each
     - 1.56 pF to vss at the edges of the C_BB plates (11% of C_BB),
       0.28 pF to the far side's fb at the edges of the C_F plates (5% of
       C_F, which moves the baseband pole from 13 to about 12.4 MHz), and
       0.15 pF to the tail and 0.1 pF to x at the input pair.
   * - tail
     - 1.4 pF
     - The input pair's wells (0.56 pF to vss) and the pair's own
       source and drain stripes.
   * - x_p, x_n
     - 0.52 pF each
     - Mostly the pair's stripes (0.24 pF to the tail).
   * - fb_p, fb_n
     - 0.36 pF each
     - C_F's plate edges.
   * - rf
     - 108 fF
     - The schematic's estimate was 30 fF.
   * - gate_p, gate_n
     - 38 and 45 fF
     - The schematic's estimate was 20 fF.

The TIA loop margins of the stability bench, from
``signoff sim signoff/rx_path.toml stability --corner CORNER``, with and
without ``--schematic``.  The schematic runs use cells/rx_path.spice
without its former wire estimates.  CPU seconds are ngspice's analysis
time of each run, one thread, on a shared machine.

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
     - 65.6
     - 65.7
     - 52.9
     - 39.9
     - 71.0
     - 793.9
   * - tt 85 C
     - 71.0
     - 71.5
     - 54.8
     - 42.8
     - 7.3
     - 76.7
   * - ss -40 C
     - 67.9
     - 68.1
     - 55.2
     - 42.4
     - 5.9
     - 78.5
   * - ss 85 C
     - 67.7
     - 68.3
     - 55.2
     - 43.6
     - 5.4
     - 73.2
   * - ff -40 C
     - 63.7
     - 63.7
     - 50.6
     - 37.8
     - 76.7
     - 789.5
   * - ff 85 C
     - 82.5
     - 83.0
     - 56.2
     - 43.7
     - 4.3
     - 62.7

The differential margin (the locked row of this configuration, at least
55 degrees) holds on the extracted path.  The CMFB margin falls under its
45 degrees on the extracted path at every corner run (see the failure
note "The CMFB loop loses its margin on the extracted I path"). 

A whole-channel bench takes the extracted I path (both instances) from
signoff/delmix.toml: ``signoff sim signoff/delmix.toml nf --corner tt``
gave 11.37 dB at -40 C and 11.76 dB at 85 C, against 11.38 and 11.77 dB
with ``--schematic``, at 35.6 and 27.3 CPU seconds a run against 2.0 and
0.5.  ``signoff sim signoff/delmix.toml startup --corner tt`` gave
settle_us of 1.45 at -40 C and 1.32 at 85 C, against 1.44 and 1.30 with
``--schematic``.  ngspice's analysis time was 105 and 108 s a run against
14 and 19 s, and the whole command took 17.6 CPU minutes for the two runs
against 2.7, so the transient benches of the whole channel will take
several times their former CPU time.  The gain and cancel benches were not
run on the extracted path.

What is rough
-------------

- The rows are centred on the axis and mirrored by their device order, but
  every device keeps the generator's own orientation and its pins on its
  right, so the two halves are mirrored in placement, not in every wire.
- R_F is one resistor a side at the ends of the C_F row, not interleaved.
- The sum nodes reach the input pair through the left and right spines,
  past the C_BB and C_F rows, rather than by a short direct wire.
- Supply pins of the devices are 0.5 to 2 um wide and not sized for
  current density, and no antenna check was run.
- The extracted netlist holds every finger as its own device (702 devices
  and 266 wiring capacitors), so a stability run takes about 10 to 15
  times the schematic's CPU time.  At -40 C a run took about 13 minutes at
  tt and at ff, because the bench's guesses for the OTA's inner nodes use
  the schematic's names and are ignored on the flat extracted netlist, so
  the operating point needs gmin stepping.

How you run it
--------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - Draws build/layout/rx_path.gds in Magic (about 5 s) and redraws
       doc/rx_path.png from it with KLayout.
   * - ``signoff extract signoff/rx_path.toml rx_path``
     - Matches the layout against cells/rx_path.spice in about 20 s and
       writes build/extracted/rx_path.spice.
   * - ``signoff run signoff/rx_path.toml --only drc,lvs,pex``
     - DRC in the kit's KLayout deck and Magic's full rules, LVS and
       extraction, in about 90 s.
   * - ``signoff sim signoff/rx_path.toml stability --corner tt``
     - TIA loop margins on the extracted I path.

signoff/rx_path.toml lists rx_path alone with its layout, extracted with
capacitance only, because Magic extracts no inductance.  signoff/delmix.toml
gives rx_path the same layout, so every whole-channel bench simulates the
extracted I path (both the I and the Q instance), and the schematic's wire
load estimates are gone.  The build folder must hold the layout before
either configuration runs, so you run ``make layout`` first.

The planted fault pair_gate_crossed wires the gate of one p-side input pair
unit to sum_n, and LVS must refuse the layout.

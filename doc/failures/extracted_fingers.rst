The extracted I path slows every bench tenfold
==============================================

Failure
  With the extracted rx_path, the stability bench took 794 CPU seconds at
  tt -40 C against 71 on the schematic, and the nf bench 36 seconds against
  2.  A whole-channel transient, which holds two rx_path, would have put CI
  far past its CPU budget.

Cause
  Magic writes every finger of a drawn transistor as its own device, so
  the 35 transistors of the schematic's rx_path reach ngspice as 638, most
  of them the 384 fingers of the input pair.

Fix
  rx_path is extracted for simulation by the project's own Magic script
  with the sign-off's settings, and layout/simnetlist.py joins the fingers
  of each drawn device into one instance (two for the input pair halves,
  within the model's bins), with their widths and junction areas and
  perimeters added up on each net.  The wiring capacitors are kept as
  extracted.  The sign-off simulates that netlist (extracted in the cell's
  entry), and its lvs and pex checks still run on Magic's own extraction.
  At tt the stability bench gave 65.3 and 71.2 degrees (tia_pm, -40 and
  85 C) and 39.4 and 42.4 degrees (cm_pm) against 65.7, 71.5, 39.9 and
  42.8 degrees with every finger, in 76 and 23 CPU seconds.

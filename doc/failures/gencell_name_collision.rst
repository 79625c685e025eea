Two kit devices drawn into one cell
===================================

Failure
  The first extraction of rx_path shorted vdd to ibias, and the netlist held
  pfet_01v8_lvt devices of l = 0.08 um that no schematic has.

Cause
  The toolkit names a generated cell after a short hash of its parameter
  values.  The 10 um pfet of two fingers (pref, pbias) and the 1 um pfet of
  one finger (pup_p, pup_n) hashed to the same name, so the second device
  was drawn on top of the first inside one cell, and both places got the
  overlaid pair of devices.

Fix
  layout/rx_path.tcl creates each device cell itself under a name with a
  running index, draws it with the kit's own draw procedure and the kit's
  defaults, and reuses it only for identical parameters.

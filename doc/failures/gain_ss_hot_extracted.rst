The gain collapses at ss 85 C on the extracted I path
=====================================================

Failure
  The sign-off's gain bench at ss 85 C read 16.2 dB on the extracted
  rx_path, against 28.2 dB on the schematic at the same corner (commit
  49bb387).  Every other corner and temperature read 27.5 to 28.5 dB
  extracted.  The record shows a differential output offset of about
  25 mV and a slow differential settling with an overshoot and a time
  constant of 30 to 40 ns in every phase step, so the four levels are not
  the settled response to the tone.  A rerun on commit 07a3243 gave the
  same 16.2 dB at ss 85 C and 28.0 dB at ss -40 C.

Cause
  The LO driver of the n-side switch lost its pulse.  At ss 85 C its gate
  (gate_n) peaked at 1.23 V for about 0.1 ns in each period, with a mean
  of 0.18 V, against 1.75 V and 0.35 V on gate_p and 1.77 V and 0.38 V on
  either gate of the schematic.  The sum_n half of the mixer then barely
  conducted, and the tone reached the TIA mostly through sum_p, which gave
  the low levels, the offset and the odd settling of the record.  In the
  first 70 ns of the bench the extracted output went to -31 mV and drifted
  back to -3.5 mV, where the schematic's rose steadily to -71 mV.  The
  operating point of the extracted netlist equals the schematic's at that
  corner to the microvolt on every OTA node, and the fix below restores
  the gain without touching the OTA or the junction areas that Magic
  moves between devices, so neither suspect is the cause.

  Two things met.  The driver's inner stages (1/2, 4/6 and 8/16 um) had
  no margin for wiring at ss 85 C.  Alone at that corner, with the switch
  and 40 fF on its gate, the gate pulse narrowed from 236 to 206 ps with
  20 fF on each inner node and vanished with 30 fF.  And the layout loaded
  the n-side driver more than the p side.  Each routing channel took its
  tracks in the order the pins appear, so in the LO row the n-side driver,
  drawn right of the switches, got the top tracks, and its stubs climbed
  past the rf and sum_n tracks.  Its inner nodes carried up to 6 fF more
  than the p side's, with 2 fF of coupling between each stage's input and
  output.  The wiring on the switch gates (37 to 41 fF) is not the cause.

  The figures come from decks on the run's own netlist at ss 85 C
  (operating point, a 70 ns transient of the whole channel on the
  extracted and on the schematic rx_path, and a 6 ns transient of the LO
  drivers), and from the driver alone at each corner.  The decks are not
  kept.

Fix
  The driver's first three stages are twice as wide (2/4, 8/12 and
  16/32 um).  Alone, the driver now passes a full-swing pulse with 40 fF
  on each inner node at every corner, and its pulse spans 238 to 247 ps
  over corners and temperatures with no wiring (236 to 251 ps before).
  The VM's drivers, which are the same cell, change with it.

  The LO row of the layout takes its tracks from the outer pins inwards,
  so the two drivers get mirrored tracks below the mixer nets.  Each
  inner driver node now carries 19 to 30 fF, the two sides within 3 fF,
  and at ss 85 C both gates reach 1.78 V with a mean of 0.39 V.

  The table gives the gain bench after the fix, commit cf2b78e, on the
  extracted rx_path with the vm and bias schematics (``signoff sim
  signoff/delmix.toml gain --corner ss``, and ``--corner tt,ff``).  Before
  the fix, ss came from the rerun on commit 07a3243 and the other corners
  read 27.5 to 28.5 dB in the sign-off run of commit 49bb387.  CPU seconds
  are ngspice's analysis time of each run, one thread, on a shared machine.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Gain before
       - Gain after
       - Power after
       - CPU s
     * - ss -40 C
       - 28.0 dB
       - 29.1 dB
       - 19.4 mW
       - 501
     * - ss 85 C
       - 16.2 dB
       - 28.1 dB
       - 25.8 mW
       - 426
     * - tt -40 C
       - 27.5 to 28.5 dB
       - 28.5 dB
       - 24.1 mW
       - 447
     * - tt 27 C
       - 27.5 to 28.5 dB
       - 28.5 dB
       - 28.7 mW
       - 387
     * - tt 85 C
       - 27.5 to 28.5 dB
       - 28.3 dB
       - 32.7 mW
       - 423
     * - ff -40 C
       - 27.5 to 28.5 dB
       - 27.8 dB
       - 30.8 mW
       - 526
     * - ff 85 C
       - 27.5 to 28.5 dB
       - 27.6 dB
       - 43.2 mW
       - 453

  The power row is taken at tt 27 C only, where the wider drivers add
  1.9 mW to the 26.8 mW of the sign-off run of commit 49bb387.  The ff
  figure above 40 mW is outside that row.

  The stability bench on the same commit, extracted, gave tia_pm 64.0 and
  62.5 degrees and cm_pm 50.7 and 54.8 degrees at ss -40 and 85 C (33 and
  18 CPU s), as before the fix.  ``signoff sim signoff/rx_path.toml
  stability --corner tt`` matched in LVS and gave tia_pm 60.4 and 60.2
  degrees and cm_pm 50.5 and 55.0 degrees at -40 and 85 C.  Magic's full
  DRC rules on the GDS found no errors.  The cancel, nf, startup and
  vground benches were not rerun.

  A smaller differential offset remains on the extracted path.  With no
  tone at ss 85 C it settles at -17.9 mV at the outputs, where the
  schematic settles near zero, and the gain runs above show -20 to -48 mV
  at every corner.  The gain bench removes it.  The sum nodes' wiring is
  not mirrored (rf to sum_p 31 fF against 46 fF to sum_n, sum_p to fb_p
  31 fF against 13 fF from sum_n to fb_n, 9 fF from sum_n to ibias with
  none on sum_p), which is where to look next.  The note "The extracted I
  path shows an output offset with the LO running" records how mirrored
  wiring removed most of it.

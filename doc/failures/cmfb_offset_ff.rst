The outputs' common mode leaves vcm at ff with mismatch
=======================================================

Failure
  Both mismatch samples of the cancel bench at ff failed their first run:
  the outputs' common mode sat 42 to 51 mV above vcm (0.630 V) at every
  sample of the window, and the running-state check refuses 50 mV.  The
  runs without a mismatch sample passed the same check (commit 49bb387).

  ``signoff sim signoff/delmix.toml cancel --corner ff`` on commit 07a3243,
  whose cells and layout are those of 49bb387, failed the same way on the
  extracted I path.  Over the window of the first run (si_mid), the mean
  common mode sat these distances above vcm.

  .. list-table::
     :header-rows: 1

     * - Run
       - out_i
       - out_q
       - Check
       - CPU s
     * - ff sample 1
       - 43.9 mV
       - 50.0 mV (51.5 mV at worst)
       - fails on out_q
       - 184
     * - ff sample 2
       - 63.8 mV (65.5 mV at worst)
       - 38.1 mV
       - fails on out_i
       - 190

Cause
  A systematic offset of the CMFB amplifier, with the mismatch on top of
  it.  DC operating points of the whole channel (LO stopped in lo0, mid
  code, schematic cells, no mismatch) put the outputs 41.6 mV above vcm at
  ff 85 C, 15.2 mV at tt 27 C and 7.4 mV at ss -40 C.  At ff 85 C the
  diode of the CMFB mirror (2/1 um) sat at 0.99 V while the sources of the
  4/0.5 um pair sat at 1.38 V, so the reference device had 0.38 V across it
  against a saturation voltage of 0.49 V and ran in triode.  The sense
  device, whose drain is cmfb at the trims' gate voltage of 0.83 V, stayed
  just in saturation.  The two halves of the pair therefore carried
  different currents at equal inputs, and the degenerated pair (about
  0.11 mS) needed about 40 mV at its inputs to make up the difference.

  Mismatch adds a spread of about 8 mV (six draws at ff on the schematic,
  both paths).
  The kit's Vt mismatch of pfet_01v8_lvt is 10.9 mV um, about three times
  that of nfet_01v8, so the 2 um2 pair devices alone spread by about 8 mV.

  Such a probe must run with the settings that signoff hands ngspice
  (``ngbehavior=hsa`` among them).  Without them the same deck drew other
  mismatch values and put ff sample 2 at 34 mV instead of the 64 mV of the
  run.

Fix
  The CMFB pair is 8/2 um with its sources on the tail and no source
  resistors.  The 2 um length raises its threshold, so both drains stay in
  saturation at ff 85 C with about 0.15 V to spare.  The mirror is a
  4/1 um nfet_01v8, whose gate sits within 70 mV of the trims' gate at every
  corner from -40 to 85 C.  The compensation capacitor is twelve units
  (21.6 pF) instead of eight, to win back the margin that the larger pair
  costs.

  The same DC probes on commit c419961 give a common-mode error of -0.4 to
  +1.5 mV at tt, ss and ff, at -40 and 85 C, and a spread of 5.2 to
  5.8 mV (16 to 20 draws at each of tt, ss and ff, at most 11.5 mV).

  ``signoff sim signoff/delmix.toml cancel --corner ff`` on commit c419961
  passed the check in every low-level run of both samples, on the
  extracted I path.  Sample 2 was stopped after its first run (si_mid).
  Sample 1 ran its four further low-level runs within the same range and
  completed: over its full-level run (full_1, 100 to 300 ns) out_i sat
  -0.6 mV from vcm on average (-6.0 to 5.1 mV) and out_q 6.5 mV (1.0 to
  11.2 mV), and it read cancel_db 41.8 dB at code (10, -17), with the
  model's prediction 8.4 dB below, in 1726 CPU seconds.

  .. list-table::
     :header-rows: 1

     * - Run
       - out_i, mean and range
       - out_q, mean and range
       - CPU s
     * - ff sample 1
       - -0.4 mV (-1.9 to 1.4)
       - 7.1 mV (5.3 to 8.6)
       - 180
     * - ff sample 2
       - 13.1 mV (11.3 to 15.0)
       - -2.2 mV (-4.3 to -0.8)
       - 188

  The operating point of the first run's deck, with the LO stopped in lo0,
  matches its transient within 0.3 mV, so the same deck with ``op`` in place
  of ``tran`` probes every sample cheaply.  With the headers of the
  sign-off's samples and the extracted rx_path of commit c419961 it gives
  these errors from vcm.

  .. list-table::
     :header-rows: 1

     * - Corner
       - No mismatch
       - Sample 1 (out_i, out_q)
       - Sample 2 (out_i, out_q)
     * - tt, 27 C
       - 1.0 mV
       - 1.0, 8.3 mV
       - 15.0, -0.8 mV
     * - ss, -40 C
       - 0.9 mV
       - 1.3, 8.1 mV
       - 14.9, -1.2 mV
     * - ff, 85 C
       - -0.4 mV
       - -0.1, 7.2 mV
       - 13.3, -1.9 mV

  Trials on the extracted netlist, with the CMFB devices rewritten in the
  stability decks, showed what each step costs in CMFB margin at ss -40 C,
  against 50.5 degrees as drawn before.  Dropping the source resistors cost
  0.8 degrees, a pair of 8/2 um 4.4 degrees and one of 16/2 um 6.9 degrees,
  while an nfet_01v8_lvt mirror of 6/3 um cost 6 more.  Four more
  compensation units won back 2 degrees, and four beyond those one more at
  tt -40 C.  A regular-threshold pair would halve the mismatch but left the
  tail device without headroom, so that each side carried 0.8 uA at ss
  -40 C.

  These probe and trial decks are not in the repository.

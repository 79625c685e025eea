The model's code misses on the extracted I path
===============================================

Failure
  In the sign-off run of commit 49bb387, with the extracted rx_path, the
  cancel bench at tt (SI at 0 degrees) chose (-17, 6) from its first pass
  and predicted 31.7 dB, but the full-level run measured 19.8 dB.  The
  model's one correction moved the code to (-30, 16), which measured
  14.2 dB.  On the schematic the same bench chose (-17, -1) and ended at
  32.8 dB (make r1, commit 33ade01).  ``signoff sim signoff/delmix.toml
  cancel --corner tt`` on commit 07a3243 repeated every figure of the tt
  run, and its two mismatch samples ended at 34.9 and 35.1 dB after first
  codes of 28.5 and 25.5 dB.

Cause
  Three faults add up.

  * The SI's slope with the DAC loading came from two runs one step of
    loading apart, si_mid at (16, 16) and si_load at the guess (-23, 8).
    Their SI responses differ by 0.49%, mostly because codes of one
    loading pass slightly different SI, not because of the loading.  The
    model took that as 0.49% per step and extrapolated it 8 steps to the
    first code, and the correction extrapolated it 23 steps, where the
    strongly drooping replica (k = 0.037 + 0.033j) needed a code of
    loading 46 to follow it.
  * The full-level residual at (-17, 6) (101 + 30j mV on I, -15 + 107j mV
    on Q) is about 6% of the SI away from the sum of the SI and replica
    runs at low level, so the replica or the SI path compresses at full
    level on the extracted path.  The model does not carry it.
  * With the LO running at 0.5 GHz, the whole channel on the extracted I
    path had a differential output offset of -80 mV on I and -55 mV on Q
    at tt with no signal, against 0.0 mV on the schematic (150 ns
    transients of the cancel deck with both tones off, commit 07a3243).
    The same run with the wiring capacitance of the LO drivers and switch
    gates deleted from the extracted netlist showed under 0.2 mV, so the
    offset came from the unequal wiring of the two drivers.

Fix
  The SI takes no slope from loadings less than 6 apart, and si_load is
  run at the code that the fitted replica wants, so the SI is measured
  where the first code lies.  The LO row's tracks were reordered so that
  the two drivers are wired alike (see the note on the gain collapse at
  ss 85 C), which brought the offset at tt to -19 and -14 mV (commit
  cf2b78e, same deck).  Mirrored wiring of the two halves later brought it
  to about -1 mV (see the note "The extracted I path shows an output
  offset with the LO running").  The
  full-level compression is not modelled yet.  In the sign-off run of a
  fresh clone of commit 5b48872 the cancel bench met function_tt (40.4 dB
  at tt after a first code of 33.3 dB), function (36.8 dB worst, at ff)
  and agreement (1.2 dB at tt), while the model still missed the ss run's
  first code by 25.3 dB.

The gain bench read the extracted I path 0.2 to 0.3 dB low
==========================================================

Failure
  With 60 ns phase steps and the last 10 LO periods of each step
  averaged, the gain bench read 28.44 dB at tt -40 C on the extracted
  rx_path (commit 07a3243), while the same bench with 120 ns steps read
  28.74 dB.  At 85 C and 27 C the short steps read 0.23 and 0.25 dB below
  a fit to their own settling tails.  Each run also took 313 to 367 CPU
  seconds.

Cause
  The differential output settles after each phase step with a single
  time constant of 15.7 to 15.9 ns on the extracted path at tt, longer
  than the 13 ns of the schematic's feedback pole.  A 60 ns step is under
  four time constants, so each level was still about 2% of the step away
  from its settled value.

Fix
  The steps are 30 ns, and the post fits each step's tail, from 10 ns
  after the step to its end, with one exponential whose time constant is
  shared by all four steps.  The fit is refused when its residual exceeds
  1% of the tone's output or when it moves a level by more than 50% of
  it, so a step that rings or settles far slower than the TIA gives no
  figure.  With the same 25 ps step cap as the 120 ns runs, the fitted
  bench read 28.77 dB at tt -40 C in 178 CPU seconds against 28.74 dB,
  and 28.75 dB at ss -40 C against 28.77 dB.

Design review
=============

The plan of delmix was reviewed by reading and calculation before any
circuit was drawn.  Each case below gives the failing case that the
review showed, its severity, the fix or the reason for none, and the test
or run that covers it.  R1 to R10 come from the review of the plan, S1 to
S4 from a second review of the plan and the specification, and R11 to R16
from a review of the landed channel with a few runs of its cancel decks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the TIA holding a virtual ground the mixer input is about
       12 ohm, not 50 ohm, so the RF current is 1.5 times the planned
       value and the planned unit resistance leaves the replica short.
     - high
     - Budgets use I_RF = V_s/(R_s + R_sw + gamma R_B).  The unit
       resistance is set from the simulated SI current at tt, R_F lies
       between 1.5 and 2.5 kohm.
     - ``make r1``: cancel at tt and ss 85 C with the SI at 0 and 45
       degrees; the chosen code magnitudes must stay at 27 or less.
       Recorded from the sign-off's own cancel runs (schematic, commit
       77b7533): tt with the SI at 0 degrees chose (-18, -1), ss -40 C at
       45 degrees chose (-20, 22).  ``make r1`` on the schematic (commit
       4baac2d, doc/r1_codes.rst) ended at (-18, -1) and (-19, 20) at tt
       and at (-19, -1) at ss 85 C with the SI at 0 degrees, but at ss
       85 C with the SI at 45 degrees the model chose (-29, 25) and the
       run ended at 11.6 dB, which is on the pending list.
   * - R2
     - The VM weight droops with abs(a) + abs(b) and a VM node's charge
       adds a code-dependent tail, so weights scaled from single-axis
       runs mispredict (22, 22) by 6 to 11%.
     - high
     - The code choice carries the droop; first-pass replica runs use
       codes of equal abs(a) + abs(b); the full-level second pass measures
       what is left.  A dump node was rejected for its noise.
     - A make target of the model (replica alone at (16, 16), (22, 22)
       and (31, 0), each weight within 1% of the model).  It comes with
       the model and is on the pending list.
   * - R3
     - Shared-LO phase noise taken as cancelled only as deep as the
       carrier, which would put the floor at -79.9 dBm.
     - medium
     - Rejected.  With one LO and no SI delay the phase noise leaves the
       SI in the downconversion itself, whatever the cancellation depth.
     - Unit tests of the model (shared LO within 1 dB, separate LOs at
       least 30 dB, 115 ns delay between).  They come with the model.
   * - R4
     - Cancel runs need about twice the CPU time budgeted.
     - medium
     - First-pass runs are 0.45 us, faults aim at short benches only, and
       the CPU seconds of every bench are recorded.
     - ``make cpu`` after the sign-off; the figures are in the CPU
       record (doc/cpu.rst).
   * - R5
     - A stability bench that opens the loop without its feedback load
       reads the second pole four times too high and passes a TIA that
       fails 55 degrees.
     - high
     - Double-injection probes between out and fb with the loop closed
       and every load in place.
     - stability bench at every corner, both LO states; planted fault
       ``miller_quarter`` (Miller capacitors cut to a quarter) must fail
       tia_pm.
   * - R6
     - The CMFB sensed out inside the OTA, so a common-mode probe at fb
       saw no CMFB loop and no crossover.
     - high
     - The CMFB senses fb_p and fb_n.  A loop with no crossover prints
       0 degrees.
     - stability bench (cm_pm_deg); unit test of the phase margin
       without a crossing; planted fault ``cmfb_uncompensated`` must
       fail cm_pm.
   * - R7
     - A start-up bench that reads only the settle time passes a dead
       start-up at ss -40 C and a start-up that never lets go at ff 85 C.
     - high
     - Each run is judged against the design's own operating point at
       that corner, within 10%, and the worst of three starts is taken.
     - startup bench at every corner; planted fault ``startup_removed``
       must fail startup.
   * - R8
     - A gain read at one tone phase loses cos(driver delay), 19.5 dB at
       tt against 22 dB.
     - high
     - One run steps the tone through 0, 90, 180 and 270 degrees and
       takes the vector difference.  Each step's level is the settled
       level of an exponential fitted to its tail, and a fit that leaves
       more than 1% of the tone or moves a level by more than 50% of it
       gives no figure.
     - Unit test of the four-phase gain with a 60 degree delay and an
       offset (within 0.1 dB), and of the fitted bench on records that
       settle with a 15 ns time constant (within 0.02 dB, each level with
       its sign).  On the extracted path at tt -40 C, 30 ns steps read
       28.77 dB against 28.74 dB with 120 ns steps (CPU time of the
       benches, the gain bench on the extracted I path).
       ``make r8`` at ss -40 C on the schematic with the fitted 30 ns
       steps (doc/r8_sweep.rst, commit d56011c): the four-phase figure of
       four runs lay 0.02 dB below to 0.02 dB above the amplitude of a
       sinusoid fitted to the 16-phase sweep (29.43 dB), and 0.01 to
       0.04 dB above the sweep's highest grid point.
   * - R9
     - Model agreement at the chosen code moves by -4 to +7.7 dB with the
       SI phase, so the 2 dB row passes or fails by chance.
     - high
     - No switch is shared in series by several slices, the first-pass
       SI run is at mid code, and model_error_db is an absolute
       difference.  See also S3.
     - A make target at eight SI phases at tt.  It comes with the model
       and is on the pending list.
   * - R10
     - A same-draw check on a figure the code moves accepts a fresh
       mismatch draw about 7% of the time.
     - low
     - The cancel bench compares ibias_i across its runs to 1e-4.
     - cancel bench; unit tests of the check with unequal runs in both
       orders.
   * - S1
     - A TIA whose outputs start near vdd pulls its sum nodes up
       through R_F, its PMOS pair loses its current and the state can
       hold, while the bias current reads correct.
     - high
     - The OTA's first-stage loads are biased from replicas of the
       input pair, so a starved pair lets go of the first-stage outputs,
       and weak pull-ups then turn the second stage on (the OTA note).
       The earlier release path through a spill transistor was removed
       with it.
     - startup bench: every run also requires all TIA outputs to settle
       within 50 mV of vcm, and a fourth run starts with the sum and
       output nodes at vdd.
   * - S2
     - Cancel runs at one SI phase choose nearly the same code, so a DAC
       that ignores its sign passes every row.
     - high
     - The nine cancel runs take fixed SI phases that cover the four
       code quadrants, both diagonals and the worst rounding, and
       cancel_db is the worse of the I and Q outputs.
     - cancel bench; unit tests of the code choice on codes in every
       quadrant and of the worse-output depth in both orders.
   * - S3
     - When the second pass keeps its code, the prediction equals the
       measurement and model_error_db is 0 whatever the model holds.
     - high
     - model_error_db compares the depth predicted from the block runs
       alone with the full-level residual at that same code.
     - cancel bench (agreement row at tt).
   * - S4
     - The NF requirement spans 0.15 to 1 GHz, but the current-mode
       folding gives the same figure at every carrier.  At 0.15 GHz the
       switch's on-time is longer than (R_s + R_sw) C_BB.
     - medium
     - The linear equivalent carries the switched-RC window of the on-time
       and C_BB, and nf_db is the worse of 0.15 and 1 GHz.
     - nf bench.  The check of the equivalent's conversion gain against
       a short 0.15 GHz transient is on the pending list.
   * - R11
     - The canceller model assumed R(-a, -b) = -R(a, b).  A slice of
       positive a injects into a sum node while that node's receive switch
       conducts, one of negative a while it is isolated, so the four
       half-axes differ.  A replica run at (0, -21) gave 28% more than the
       fit from (16, 8) and (8, 16), and five of nine first codes in a CI
       run left less than 24 dB.
     - high
     - The model carries one response per half-axis, a droop fitted from
       the corner's own runs, and the SI's response measured at the code
       that the fitted replica wants.  The first-pass replica runs are
       made in the quadrant that the SI needs.  Two SI runs less than 6
       steps of loading apart give the SI no slope, because codes of one
       loading pass SI responses up to 0.5% apart.
     - Unit tests of the code choice on a table whose halves differ; the
       sign pairs at tt in the cancel accuracy record (doc/cancel_accuracy.rst);
       cancel bench at every corner and sample.
   * - R12
     - cancel_db came from a search over full-level transistor runs (a
       secant step and the best of up to three runs).
     - high
     - cancel_db is the depth at the model's final code after the one
       full-level correction, and first_cancel_db is the depth at its
       first code.  The secant step and the best-of choice are removed.
     - cancel bench at every corner and sample, both depths printed.
   * - R13
     - CI took 346 CPU-minutes on the schematic, past what a 2-core
       machine finishes in 120 minutes.
     - high
     - Gain runs of phase steps of 30 ns whose settling tails are fitted
       (about 3 CPU-minutes a run), the cancel bench's low-level
       runs at reltol 1e-3, the extracted rx_path simulated with each drawn
       device's fingers joined, the cancel bench's full-level runs fitted
       over half an offset period, and crossed corners, R1 and R8 as make
       targets outside CI.  The cancel bench still takes far more than its
       10 CPU-minutes a run, because its full-level runs need reltol 1e-4
       (R15), so the budget is not met.  A profile of the full-level deck
       puts each time point at about 13 ms (323 MOSFETs, 70% of the time
       in device loading) and 180 points a nanosecond at the LO edges;
       shorter windows with a settling fit cut one tt run from 2,609 to
       1,482 CPU s but cost the model's agreement, so they are recorded
       and not used (doc/cpu.rst, doc/cancel_accuracy.rst).
     - The CPU record (doc/cpu.rst): CPU of every bench and the wall and
       CPU time of a fresh-clone CI run.
   * - R14
     - Benches guided the operating point with .nodeset guesses on inner
       OTA nodes, which an extracted rx_path renames, so they would be
       ignored with only a warning.
     - medium
     - The OTA has one DC solution and no bench guesses inner nodes.  A
       run whose log warns of a non-existent node fails, and the common
       mode is checked at every sample of a window.
     - Unit tests of the log check and of the sample-wise common-mode
       check; the OTA note (doc/ota.rst) records the operating-point runs.
       At one crossed corner (ss, 1.71 V, -40 C, passives low) the nf
       bench found the low solution with the CMFB amplifier of commit
       49bb387, and the running point with that of commit c419961
       (doc/crossed.rst).
   * - R15
     - Cancel transients were accurate to about 1% of the SI, which moved
       a 30 dB depth by 2.6 dB.
     - high
     - The cancel decks take their settings from a convergence study:
       reltol 1e-4 and a 20 ps maximum step at full level, and reltol 1e-3
       for the low-level runs, whose SI response it moved by 0.28%.  The
       full-level runs are fitted over half an offset period with a term
       for the residual's third harmonic, which otherwise leaks in by up to
       1% of the SI.  A whole period would double their CPU.
     - The study at code (-18, -1) at tt (doc/cancel_accuracy.rst):
       32.33 dB against 32.27 dB with reltol 1e-4 and a 10 ps step.  A
       second study on the extracted I path found the low-level replica
       runs 1 to 3% off at reltol 1e-3 and the full-level fits scattered
       by 5 to 10% of the residual by the 70 ns settling of the 1 nF board
       couplings; settings that answer both are recorded there, not yet
       used (design failure note: the cancel bench's runs were off by 1 to
       10%).
   * - R16
     - With 44 dB of OTA gain the I path's virtual ground was 11.8 ohm and
       the DAC network took about 5% of the signal, a share that moves
       with the code.
     - medium
     - The OTA's input pair is 2 um long and its second stage carries
       1.1 mA a side, which gives 60.9 dB at tt 27 C and 61.8 dB at ss
       -40 C.  At 85 C it gives 58.1 dB (tt), 59.8 dB (ss) and 54.8 dB (ff),
       short of the 60 dB of the plan, because the bias runs about 60%
       higher at ff 85 C and leaves the first stage little headroom.
     - vground bench (OTA gain and the I path's transimpedance at mid
       code and at (0, 0)): at tt the transimpedance is 1949 ohm at mid
       code against 1975 ohm at (0, 0) (1.3% of the signal taken by the
       DACs, against 5% before).  The shortfall at 85 C is on the pending
       list.

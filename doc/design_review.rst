Design review
=============

The plan of delmix was reviewed by reading and calculation before any
circuit was drawn.  Each case below gives the failing case that the
review showed, its severity, the fix or the reason for none, and the test
or run that covers it.  R1 to R10 come from the review of the plan, S1 to
S4 from a second review of the plan and the specification, R11 to R16
from a review of the landed channel with a few runs of its cancel decks,
and R17 to R26 from runs of the canceller off its sign-off conditions
(other carriers, slow hot, every DAC at 31) and a reading of the revised
plan for the model and the CPU budget, and R27 from a reading of the
noise figure's definition.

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
       what is left.  A dump node was first rejected for its noise; with
       hold capacitors it is in the circuit since commit 07064ec (R17,
       R23).
     - ``make r2`` (doc/r2_weights.rst, commit 07064ec, extracted I
       path): four codes in each quadrant at 0.15, 0.5 and 1 GHz fit the
       half-axis model within 0.058 to 0.234%, with abs(k) at most
       0.0023, against 0.5%.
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
       and C_BB, with the node drained by the TIA through the period, and
       nf_db is the worse of 0.15 and 1 GHz.
     - nf bench, which prints its equivalent's gain at each carrier, and
       make s4 against the gain bench's transient at both carriers
       (doc/s4_transient.rst).  The first window, a node held between
       on-times, put the 0.15 GHz gain 3.2 dB low.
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

   * - R17
     - At tt and 1 GHz the canceller ended at 17.4 dB with the SI at 45
       degrees and found no code within 31 at 137 and 225 degrees.  Each
       VM node is loaded only by its on slices, so the weight droops and
       saturates with the code (fits 1.6 to 5.1% off, droop k up to
       0.53), more as the carrier rises.
     - high
     - Fixed in the circuit since commit 07064ec.  A VM with every off
       slice switched at its tap to a dump node at vcm (about 2 Mohm filter, 11 pF) and
       about 25 pF of hold capacitance on each VM node (merge commit
       e8db7b0) fitted quadrant 1 at tt within 0.18% at 0.15 GHz,
       0.61% at 0.5 GHz and 0.03% at 1 GHz (three codes), against 2.37%
       at 1 GHz before.  It was taken out
       again, because the sign-off run on it missed the agreement row at
       tt (design failure note: the model misses the full-level depth
       with the held VM).  Brought back for three more attempts (commits
       ec2628c to 227b8a5), it cancelled 29.8 and 31.5 dB at 1 GHz and
       40.9 and 43.2 dB at 0.15 GHz, and with its SI and replica runs at
       reltol 2e-4 the model met the tt depth within 0.7 dB, but a cancel
       run then took about 2,500 CPU s, so it went out again.  Commit
       07064ec shortened the two runs that only guess or print and brought
       it back (about 210,000 points a run, as the VM without the dump).
     - ``make carriers`` (doc/carriers.rst, commit 07064ec): 29.0 and
       30.8 dB at 1 GHz with the SI at 135 and 315 degrees (first codes
       1.81 and 0.79 dB off), 31.2 to 43.2 dB at 0.15 GHz, where every
       first code was 2.44 to 7.48 dB deeper than predicted.  ``make r2``
       (R2).  The 0.15 GHz misses are on the pending list.
   * - R18
     - At ss, 1.71 V, 85 C and 0.5 GHz the model asked for (-29, 25)
       with the SI at 45 degrees and the run ended at 11.6 dB, because
       the code was centred near 27 at tt.
     - high
     - The replica level is an operating condition per carrier band
       (REPLICA_BANDS in the cancel bench), -6 dBm in every band so far.
       With the held VM of commit 1a5ce84 (50 pF on each node) the
       worst-phase magnitude was about 20 at tt, ss 85 C and ff -40 C; the
       held VM in the circuit since commit 07064ec (about 25 pF) picked
       magnitudes 20.2 to 20.6 in the sign-off runs at 0.5 GHz.
     - ``make corners-cancel`` (doc/corners_cancel.rst, commit 07064ec):
       32.7 to 35.2 dB, code magnitudes 19.7 to 22.7; the first code at
       ss 85 C with the SI at 45 degrees missed its prediction by 4.19
       dB, which is on the pending list.
   * - R19
     - With every DAC at 31 the NF read 16.1 to 16.7 dB on the extracted
       I path.
     - medium
     - The NF at the largest code that any record picks is held to 15 dB.
     - ``make nf-codes`` (doc/nf_codes.rst, commit 8caaead): 8.20 to
       12.44 dB at mid code, (19, 19), (27, 0), (-10, 18), the largest
       code of the sign-off runs, (-12, 17) and (-15, 17), the largest
       of the corners-cancel and carriers records, and the eight first
       codes of the eight-phase record, at every corner at -40 and
       85 C.  The first window of the equivalent read 11.43 to 13.99 dB
       on the same codes of commit 07064ec.
   * - R20
     - The model's first code missed its prediction by 2.4 to 25 dB in
       seven of the nine runs of a sign-off, and the row passed on the
       nominal tt run alone.
     - high
     - model_error_db of every cancel run is recorded, and the
       eight-phase record lists each miss beyond 2 dB.  A VM close to
       linear was expected to remove the misses, and did not.
     - ``make r9`` (doc/r9_phases.rst): six of eight phases beyond 2 dB
       (2.63 to 12.10 dB), every run 34.0 to 45.2 dB.  The sign-off run
       of the held VM (commit 9ccb178) read 4.21 dB at tt and 0.13 to
       9.01 dB over its other runs, although every replica fit was within
       0.4%.  The SI runs at reltol 1e-3 were about 1% off, which decides
       a 37 dB prediction (cancel accuracy note, third study); at 2e-4 the
       held VM's predictions came within 0.7 dB at tt and on both tt
       samples and ff, but 7.2 dB off at ss (commit 227b8a5).  The bench
       in the circuit (commit 07064ec) read 0.04 dB at tt, 0.29 and 0.48
       dB on the tt samples, 0.76 dB at ff and 7.58 dB at ss; the
       sign-off run of a fresh clone of 3d1ba4a read 1.26 dB at tt, 0.05
       to 1.39 dB on the six samples, 0.79 dB at ff and 7.97 dB at ss.
       The ss miss and the eight-phase record are on the pending list.
   * - R21
     - CPU seconds of one commit's CI differed 6.5 times between two
       machines.
     - medium
     - Every transient bench ends with ngspice's counts (accepted and
       rejected time points, Newton iterations), ``make cpu`` sums them
       per bench, and ``make reference`` times a fixed transient.
     - The CPU record (doc/cpu.rst) and the unit tests of the count
       reader.
   * - R22
     - A raised replica level would leave the VM switches almost no
       overdrive at ss 1.71 V.
     - high
     - The held VM needed no raised level (-6 dBm, each VM node at most
       146 mV peak at ss -40 C), but its weight per step still moved
       0.59% at -40 C and 0.53% at 85 C between -6 and -16 dBm at
       0.15 GHz, against 0.25% (design failure note on the VM's
       compression at the low carrier).
     - ``make r22`` (doc/r22_levels.rst, commit a37c686): 0.25 to 0.85%
       over the three bands at -40 and 85 C, every node within 146 mV
       peak.  On the pending list.
   * - R23
     - A dumped VM node raises the DAC admittance at each virtual ground
       and the NF by about 0.8 dB.
     - medium
     - Confirmed: a resistive dumped node with a 3.3 kohm unit read
       15.05 dB at mid code.  Hold capacitors let a 5.1 kohm unit carry
       the same weight, and the NF fell to 12.99 to 13.39 dB at mid code
       (design failure note on the VM dump's noise).
     - ``make nf-codes`` on the circuit of commit 07064ec: 12.86 to
       13.39 dB at mid code at every corner.
   * - R24
     - Over 0.1 to 5 MHz the 115 ns SI path keeps enough phase noise to
       put the floor at -63 dBm.
     - high
     - The model states the lower edge of the phase-noise band once,
       300 Hz, which reproduces the shared-clock, 115 ns row of Table III
       of the co-integrated transmitter and shared-LO phase-noise paper
       (3.25 dB against 3.3 dB).
     - Unit tests of the model (Table III, separate LOs, shared LO with
       no delay, 115 ns between); model bench: floor_dbm -87.4 to
       -87.3 dBm at tt, ss and ff.
   * - R25
     - The quantization limit and the compression need the channel's
       transients, which the model bench cannot afford.
     - medium
     - The model bench runs operating-point, AC and noise analyses only,
       and the cancel bench prints the quantization limit of its code and
       the VM's compression from one added transient.
     - Model bench 3 to 6 CPU s a corner; the cancel bench's printed
       figures in the sign-off.  The compression (-0.001 to -0.063 dB at
       the sign-off corners, commit 07064ec) is printed and not carried
       in the prediction, which is on the pending list.
   * - R26
     - Nine cancel runs on two slow cores exceed CI's 120 minutes.
     - high
     - A cancel run is budgeted at about 90,000 accepted time points.
     - The CPU record: 117,803 to 203,674 points a run at 0.5 GHz, and
       225,594 to 233,348 with the held VM's first pass at reltol 2e-4
       (commit 227b8a5), 206,296 to 214,065 with the bench of 07064ec.
       The CI of 3d1ba4a (held VM) took 93 minutes and 23,424 CPU s here,
       at least 195 minutes on two cores.
       The CI of fc7649b took 17,352 CPU s, at least 145 minutes on two
       cores of this machine.  On the pending list.
   * - R27
     - Read as a spot figure, the band NF misleads: the spot NF exceeds
       15 dB below about 250 kHz at ff 85 C, mid code.
     - low
     - The README and the datasheet name the band figure, and the
       datasheet gives the spot NF and the flicker corner, which the nf
       bench reads on its spot noise (flicker_corner_*_khz).
     - nf deck with spectra, commit b1589c7 (400 kHz with the first
       window, commit 1bd10e0); make datasheet, runs of commit a8faafc:
       flicker corner 135 to 341 kHz, spot NF 18.2 dB at 100 kHz at
       ff 85 C.

Cancel bench accuracy
=====================

The cancel bench (``python3 -m delmix.cancel_bench``, run by the sign-off
once for each corner and mismatch sample) chooses the canceller code in two
passes on one netlist and seed, and measures the cancellation at full level.
This note gives the runs that it makes, the simulator settings and fitting
windows that it uses and why, and the figures it gave.  The second study
below was made on the extracted I path.  It found the bench's low-level
replica runs and its full-level fits far less accurate than the first
study, on the schematic, had put them, but its settings are not yet the
bench's: the sections after it describe the settings that the bench uses.

Runs of one cancel run
----------------------

The first pass is made 20 dB below full level, where the TIAs stay linear.
The SI alone at mid code points, through a nominal table of replica
responses, to the quadrant and loading that the SI needs; it is fitted over
a short window at reltol 1e-3 and feeds nothing else.  The replica alone at
a small code of that quadrant, stepped from 6 dB below its level to its
level, gives one point of the replica fit from its lower level and the
VM's full-level compression from both.  Two replica runs at the guessed
loading give the other points, and when the model's solution leaves the
quadrant one more replica run is made in the neighbouring quadrant and the
model is fitted again.  The SI alone is then run at the code that the
fitted model wants, and the model takes the SI from that run alone, picks
the first code and predicts its depth, linear in the replica.  The runs
that feed the model take reltol 2e-4 (third study below); the full-level
runs take 1e-4.

.. list-table::
   :header-rows: 1

   * - Run
     - Level
     - Code
     - Fitted over
   * - si_mid
     - SI alone, -38 dBm
     - (16, 16)
     - 100 to 140 ns
   * - compression
     - replica alone, -12 dBm, then -6 dBm from a whole tone period after
       200 ns
     - 2 steps on each axis, with the guessed quadrant's signs
     - 100 to 200 ns, and 100 ns from the first whole LO period 100 ns
       after the step, with no harmonic term
   * - replica, two runs
     - replica alone, -26 dBm
     - two of the guessed loading s = abs(a) + abs(b), spanning both axes
     - 100 to 200 ns
   * - si_load
     - SI alone, -38 dBm
     - the code that the fitted replica wants with the SI of si_mid
     - 100 to 200 ns
   * - full_1
     - SI -18 dBm and replica -6 dBm
     - the model's first code
     - 100 to 300 ns, with a third-harmonic term
   * - full_2
     - as full_1
     - the code corrected once from the residual of full_1, when it differs
     - 100 to 300 ns, with a third-harmonic term

The model holds one complex response per code step for each half-axis
(a > 0, a < 0, b > 0, b < 0) and each output, and a droop
g(s) = 1/(1 + k s) with a complex k, all fitted to the replica runs and the
compression run's lower level, less its share of the compression.  Codes
of one loading pass SI responses up to 0.5% apart, so the SI is taken at
the code that the model then picks or its neighbour.

The bench prints these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cancel_db
     - Depth at the final code (full_2), on the worse of the I and Q
       outputs, against the first pass's SI response at that code's loading
   * - first_cancel_db
     - Depth at the first code (full_1), on the same reference
   * - model_error_db
     - Absolute difference between the first pass's predicted depth and
       first_cancel_db
   * - predicted_db
     - The first pass's predicted depth at the first code
   * - compressed_predicted_db
     - The depth at the first code with the VM's compression carried,
       printed beside the judged, linear prediction
   * - quantization_limit_db
     - The depth that the final code's magnitude allows at the worst SI
       phase
   * - compression_db, code_compression_db
     - The VM's full-level compression at the small code, and carried to
       the first code
   * - code_a, code_b, first_code_a, first_code_b
     - The final and the first code
   * - cpu_s
     - CPU seconds of all the run's simulations

Each run fails when ngspice fails or its log reports an error or a node
that does not exist, when an output pair leaves vcm by more than 50 mV at
any sample of the fitted window, or when ibias_i differs by more than 1e-4
between runs.  The deck guides the operating point with .nodeset only on
the outputs and the virtual grounds (out_* and xdut.sum_*).

Second study, on the extracted I path
-------------------------------------

These runs repeat decks of the sign-off run of commit 5b48872 (extracted
rx_path, 1 nF board couplings) by hand in ngspice, with the sign-off's
settings file, from its tt, ss -40 C and ff 85 C run folders, with only
the stop time, reltol, the couplings or the options named changed.  Each
record is 250 to 500 ns long, so that a fit over 100 to 500 ns with the
second to fifth harmonics, or over 100 to 300 ns, gives a reference.
Every fit averages the record over each LO period and fits the period
means with a DC term, the tone, the harmonics named and the settling
decays named, whose time constants the fit finds
(``delmix.measure.settling_tone_fit``; ``tools/settling_study.py RECORD
START:STOP:HARMONICS:DECAYS`` refits a record).  Errors are the magnitude
of the complex difference, as a share of the reference.

SI alone at mid code, -38 dBm, reltol 1e-3 against 1e-4 (tt, 500 ns
each): the references agree within 0.01% (0.11118 against 0.11119 V on
both outputs), so reltol 1e-3 serves the SI runs.  Their window:

.. list-table::
   :header-rows: 1

   * - Fit of the SI alone
     - tt, I and Q
     - ss -40 C, I and Q
     - ff 85 C, I and Q
   * - 100 to 200 ns, no decay (the bench)
     - 0.38%, 0.068%
     - 1.24%, 0.73%
     - 0.024%, 0.015%
   * - 30 to 130 ns, one decay (trial)
     - 0.087%, 0.040%
     - 0.074%, 0.14%
     - 0.034%, 0.030%
   * - decay time constant found
     - 15.8 ns, 15.5 ns
     - 20.5 ns, 20.7 ns
     - 11.8 ns, 11.9 ns

Replica alone at (-16, 6), -26 dBm, tt, 250 ns runs against a 300 ns run
at reltol 1e-4 fitted over 100 to 300 ns:

.. list-table::
   :header-rows: 1

   * - Settings
     - Time points per ns
     - 100 to 200 ns, no decay: I, Q
     - 30 to 130 ns, one decay: I, Q
   * - reltol 1e-3 (the bench)
     - 79
     - 1.2%, 2.6%
     - 1.5%, 13%
   * - reltol 1e-3, Gear
     - 112
     - 0.40%, 0.49%
     - 0.64%, 1.2%
   * - reltol 1e-3, trtol 1
     - 161
     - 0.074%, 0.27%
     - 0.19%, 0.52%
   * - reltol 1e-3, chgtol 1e-16
     - 154
     - 0.16%, 0.47%
     - 0.20%, 0.34%
   * - reltol 3e-4
     - 123
     - 0.26%, 0.38%
     - 0.69%, 0.42%
   * - reltol 2e-4 (trial)
     - 145
     - 0.11%, 0.18%
     - 0.093%, 0.28%
   * - reltol 1e-4, the reference's own record
     - 182
     - 0.087%, 0.25%
     - 0.12%, 0.40%

At reltol 1e-3 the replica path's period means carry 1e-4 to 3e-4 V (rms)
of broadband numerical noise on a 96 mV tone, against 3e-5 V or less in the SI
runs, and a 100 ns fit does not average it out.  From 2e-4 down the
figures sit within the scatter of the reference itself, so reltol 2e-4
would serve the replica runs.

Full level, SI and replica together at the first code of that run
((-19, 3) at tt, SI at 0 degrees; (-14, 24) at ss, SI at 45 degrees),
500 ns at reltol 1e-4.  With the 1 nF couplings the output still carried
13% (tt) and 20% (ss) of the residual tone as a slow transient at 96 ns:
the tones rectify a DC onto the couplings, which settles through 50 ohm in
about 70 ns.  Fits of the same record then scattered by 5 to 10% of the
residual with the choice of window, harmonics and decays.  With 100 pF
couplings (3.2 ohm at 0.5 GHz) the transient settles in about 7 ns and
the second harmonic, 0.4 mV before, falls to 0.05 mV at tt:

.. list-table::
   :header-rows: 1

   * - Fit of the residual, 100 pF
     - tt, I and Q (mV)
     - ss -40 C, I and Q (mV)
   * - 100 to 500 ns, harmonics 2 to 5 (reference)
     - 32.33, 32.29
     - 47.54, 47.80
   * - 100 to 500 ns, harmonics 2 to 5, one decay
     - 32.29, 32.29
     - 47.48, 47.17
   * - 100 to 300 ns, third harmonic (the bench)
     - 32.31, 32.33
     - 47.26, 46.86
   * - 40 to 240 ns, third harmonic, one decay (trial)
     - 32.57, 32.34
     - 47.18, 47.36

The two references of each corner agree within 0.1% at tt and 1.3% at ss,
and the 40 to 240 ns fit falls within 1% of them, which is 0.09 dB of
depth.  The figures are magnitudes.  The codes were chosen with 1 nF couplings, so these residuals are
not depths of the bench.  Full-level runs need reltol 1e-4: on the 1 nF
record, reltol 2e-4, 3e-4 and 1e-3 moved the fitted residual by 0.7%,
2.6% and 2.7% on the I output, and 2e-4 saved a fifth of the time points.

The settings of the study put into the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

SI runs at reltol 1e-3 and replica runs at 2e-4, both 130 ns long and
fitted over 30 to 130 ns with one decay; full-level runs at 1e-4, 240 ns
long and fitted over 40 to 240 ns with the third harmonic and one decay;
100 pF couplings in every run of the bench.  ``signoff sim
signoff/delmix.toml cancel --corner tt`` with these settings (not
committed) gave:

* tt, SI at 0 degrees: si_mid 119 CPU s, replica runs 225 to 244 s,
  si_load 97 s; the model picked (-20, 4) and predicted 46.2 dB; the
  full-level run measured 37.4 dB, the correction kept the code, and the
  run took 1,482 CPU s (2,609 s in the sign-off run of 5b48872, which
  ended at 40.4 dB).  model_error_db was 8.7 dB, against 1.2 dB in that
  sign-off run, so the agreement row, met there, would fail.
* The replica runs' fits moved by 0.1 to 1% between windows of 30 to 130,
  40 to 130, 30 to 120 and 20 to 130 ns, and their replica fits left
  misfits of 0.18 to 0.50% (0.05 to 0.17% in the sign-off run), so the
  replica runs' numerical error, 0.1 to 0.3% over 100 to 300 ns in the
  study, grows on the short window with a decay.
* In the first mismatch sample the SI alone carries a wobble of about
  1 mV with a period near 100 ns on its 113 mV tone (fit residual 0.4 mV
  rms, against under 1 uV in the plain tt run).  The short fit takes it
  for settling: on the sign-off run's own 1 nF record the fits over 30 to
  130 ns with a decay and over 100 to 200 ns without differ by 10% on I
  and 25% on Q.  With the trial settings the model's first code moved from
  (22, 16) to (25, 17), predicting 27.0 dB; the full-level run measured
  26.6 dB, and the correction picked (24, 16).  The sample runs were
  stopped there.

Full-level compression at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the trial's code (-20, 4) at tt, with the SI at 0 degrees, 100 pF
couplings, reltol 1e-4 in every run and 300 ns records, the SI alone ran
at -38 and -30 dBm, the replica alone at -26 and -18 dBm, and both at
full level.  Each low-level response was scaled to full level and fitted
over 100 to 300 ns; the full-level run over the same window with the third
harmonic.  Between its two levels the SI path's gain moved by
1.2e-4 + 0.2e-4j (I output) and the replica path's by -5.2e-4 + 1.5e-4j.
A third-order compression, which grows with the square of the amplitude,
takes those 18.8 times over to full level: 0.2% for the SI path and about
-1% for the vector modulator.

.. list-table::
   :header-rows: 1

   * - Prediction of the full-level residual
     - I output: residual, its error (share of the SI)
     - Q output: residual, its error (share of the SI)
     - Depth, I and Q
   * - full-level run
     - 1.327%
     - 1.328%
     - 37.5, 37.5 dB
   * - low-level SI plus low-level replica, scaled
     - 1.146%, 1.26%
     - 1.125%, 1.28%
     - 38.8, 39.0 dB
   * - the same with both paths' compression
     - 1.433%, 0.16%
     - 1.499%, 0.19%
     - 36.9, 36.5 dB

The linear sum misses the full-level residual by about 1.3% of the SI,
nearly all of it the vector modulator's compression, which the two-level
runs bring to under 0.2%: the depth within 0.6 and 1.0 dB.  The fit from
40 ns with one decay gave the same figures within 0.1 dB.  This is one
code at one corner.

The model as it stands carries no full-level compression, about 1% of
the SI in the vector modulator by the runs above, so better first-pass
runs did not bring its prediction nearer the full-level run, and short
windows cost accuracy that the first pass needs.  The bench keeps its settings until the model carries the
compression (the Model section of the plan).  The figures of this study
come from the extracted I path.

Third study, with the held VM
-----------------------------

With every off slice dumped and the VM nodes held, the sign-off run of
commit 9ccb178 missed the agreement row at tt by 4.21 dB.  Two cancel runs
of the same deck at tt (``signoff sim signoff/delmix.toml cancel --corner
tt --samples 2``, commits ec2628c and d434cbc, extracted I path) chose the
same first code, (-20, 4), but their linear predictions lay 7.5 dB apart
(40.9 and 33.3 dB), although their replica fits left 0.05 and 0.03%.  The
SI alone at mid code, the same deck in both, differed by 0.6% on each
output.  The two runs extracted two builds of the layout, which a KLayout
comparison finds identical, but Magic's extractions of them give coupling
capacitances between internal nets that differ, some by tens of
femtofarads, so the two runs simulated slightly different netlists.  The
si_mid deck of each run was
repeated by hand at tighter reltol, with a 20 ps maximum step and the fit
of the bench (100 to 200 ns, no decay):

.. list-table::
   :header-rows: 1

   * - si_mid, tt
     - I output (V)
     - Q output (V)
     - Off the first extraction at 1e-4 (I, Q)
   * - first extraction, reltol 1e-3 (the bench)
     - 0.10206 - 0.04094j
     - 0.04299 + 0.10087j
     - 1.31%, 1.15%
   * - second extraction, reltol 1e-3 (the bench)
     - 0.10151 - 0.04127j
     - 0.04344 + 0.10124j
     - 0.83%, 1.39%
   * - first extraction, reltol 2e-4
     - 0.10120 - 0.04220j
     - 0.04188 + 0.10168j
     - 0.08%, 0.12%
   * - second extraction, reltol 2e-4
     - 0.10134 - 0.04201j
     - 0.04202 + 0.10178j
     - 0.14%, 0.20%
   * - first extraction, reltol 1e-4
     - 0.10128 - 0.04215j
     - 0.04195 + 0.10157j
     - reference
   * - second extraction, reltol 1e-4
     - 0.10132 - 0.04210j
     - 0.04200 + 0.10165j
     - 0.06%, 0.09%

With the held VM the SI runs at reltol 1e-3 are about 1% off, where the
first study found 0.01% on the VM with open slices.  Since the residual at
37 dB is 1.4% of the SI, that error alone moves the prediction by several
dB and makes the agreement row a draw.  The two extractions differ by
less than 0.1%, and reltol 2e-4 brings each run within 0.2% at about twice
the CPU.  A bench that took the model's SI from one run at 2e-4 at the
chosen code, with si_mid at 1e-3 only pointing to the quadrant (commit
227b8a5), predicted the tt depth within 0.7 dB; the bench in the circuit
since commit 07064ec is built on it (design failure note: the model
misses the full-level depth at tt with the held VM).

Fourth study, the compression run's full level
-----------------------------------------------

To cut a held-VM cancel run, commit f77b7d6 fitted the compression run's
full level over 100 ns after a 50 ns settle, with the third-harmonic term
of the full-level runs.  Its runs (``signoff sim signoff/delmix.toml cancel``
at tt with two samples, ss and ff, extracted I path, stopped after their
first full-level runs) read the VM's full-level gain with a phase of 1.4
to 6.4%, where the 200 ns fit of commit 227b8a5 had read 0.1 to 0.6% in all.
Each run's compression record was fitted again over other windows of the
same full level (the lower level as in the bench, ``delmix.cancel_bench``
phasors; gain at full level, magnitude in dB):

.. list-table::
   :header-rows: 1

   * - Run
     - From the step's settle, with the third harmonic
     - The same, no harmonic term
     - 20 ns later, no harmonic
     - 40 ns later, no harmonic
   * - tt
     - 0.9882 - 0.0459j
     - 0.9941 - 0.0159j
     - 0.9940 - 0.0052j
     - 0.9934 - 0.0024j
   * - tt sample 1
     - 0.9987 - 0.0450j
     - 0.9966 - 0.0149j
     - 0.9967 - 0.0049j
     - 0.9966 - 0.0039j
   * - tt sample 2
     - 0.9908 - 0.0453j
     - 0.9947 - 0.0129j
     - 0.9951 - 0.0053j
     - 0.9945 - 0.0060j
   * - ss
     - 0.9731 - 0.0627j
     - 0.9907 - 0.0412j
     - 0.9943 - 0.0246j
     - 0.9982 - 0.0130j
   * - ff
     - 0.9934 - 0.0139j
     - 0.9929 - 0.0034j
     - 0.9915 + 0.0003j
     - 0.9910 + 0.0023j

Over a quarter of the tone's period the third harmonic's term, with a
condition number near 3e4 against 425 without it, takes up what is still
settling and reads it as a phase; without it the phase still falls as the
window starts later, most at ss, so 50 ns after the step is not settled.
The bench therefore settles the full level for 100 ns, as every other run,
and fits it over 100 ns with no harmonic term, at about a third less
than the 300 ns of commit 227b8a5.  The same runs chose their first codes
on the model carrying that compression and measured what the linear
model predicted at the same code, not what the compressed one did:

.. list-table::
   :header-rows: 1

   * - Run
     - First code
     - Linear prediction (dB)
     - Compressed prediction (dB)
     - Measured (dB)
   * - tt sample 1
     - (17, 10)
     - 23.9
     - 29.6
     - 24.0
   * - tt sample 2
     - (-5, -20)
     - 27.8
     - 35.9
     - 27.8
   * - ff
     - (4, 20)
     - 28.9
     - 33.5
     - 28.6
   * - tt, vcm_divider_tap applied
     - (-18, 5)
     - 24.1
     - 36.7
     - 23.5

So the bench picks and judges its code on the linear model (commit
07064ec), as the bench of the VM without the dump did, and prints the
compressed prediction beside it.

Fifth study, convergence and level at ss
----------------------------------------

The first-pass runs that the model takes its responses from run at reltol
2e-4.  Two worktrees of commit a8faafc ran ``signoff sim
signoff/delmix.toml cancel --samples 0`` at tt and at ss on the extracted
I path, one as committed and one with ``block_reltol`` at 5e-5 in
delmix/cancel_bench.py, which also holds the compression run.  The
full-level runs stayed at 1e-4.  The runs at 2e-4 repeated the CI of
commit 56db36e to the printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - block_reltol
     - First code
     - Predicted (dB)
     - Measured (dB)
     - model_error_db
     - Compression (dB)
     - CPU s
   * - tt
     - 2e-4
     - (-20, 4)
     - 36.01
     - 36.86
     - 0.85
     - -0.023
     - 3,070
   * - tt
     - 5e-5
     - (-20, 4)
     - 36.67
     - 36.86
     - 0.19
     - -0.030
     - 4,205
   * - ss
     - 2e-4
     - (-10, 18)
     - 39.27
     - 32.60
     - 6.67
     - -0.093
     - 3,301
   * - ss
     - 5e-5
     - (-10, 18)
     - 39.26
     - 32.60
     - 6.66
     - -0.035
     - 4,308

At tt the tighter runs moved the prediction by 0.65 dB toward the
transistors.  At ss they moved it by 0.01 dB, so the ss miss does not come
from the first pass's integration.  The bench keeps 2e-4, because 5e-5
costs about 35% more CPU per run and the agreement row, judged at tt,
reads 0.85 dB at 2e-4.

A level test then tells compression at the chosen code from an error of
the responses.  ``tools/level_study.py`` repeats the first code's
full-level deck of a run with the SI and the replica both lowered, and at
another reltol where asked, and measures each residual against the run's
own SI response at that code (si_load) scaled to the same level.  Its
0 dB row at reltol 1e-4 is the run's own full_1, which it reproduces.  At
ss the full-level run at 1e-4 was not converged, so the levels were run
at 2.5e-5 as well.

.. list-table::
   :header-rows: 1

   * - Below full level (dB)
     - Depth at reltol 1e-4 (dB)
     - Depth at reltol 2.5e-5 (dB)
   * - 0
     - 32.60
     - 30.63
   * - 5
     - 32.85
     - 32.86
   * - 10
     - 34.09
     - 34.05
   * - 15
     -
     - 34.66

At full level the run at 1e-4 reads 1.97 dB deeper than the run at
2.5e-5, and 5 dB lower the two agree within 0.04 dB.  The full-level
runs of the bench therefore carry an integration error at ss, and the
first code's converged miss is 8.6 dB, not 6.7 dB.  Of that, about 4 dB
goes with level, the channel compressing at full level, and about 4.6 dB
remains 15 dB below full level, an error of the responses at that code.
Normalised to the SI, the residual at reltol 1e-4 is 0.0199 + 0.0093j on
the I output and -0.0108 + 0.0208j on the Q output, about 2.2% of the SI
on each with a quarter turn between them, the pattern of a common complex
error of the replica's response.  The replica runs were at (-22, 7) and
(-7, 22), so the half-axis model carries the response to (-10, 18)
through its droop term, which is where that error is likely to sit.

At tt the same deck at 2.5e-5 read 37.61 dB at the first code (-20, 4)
against 36.86 dB at 1e-4, so model_error_db would read 1.60 dB with the
first pass at 2e-4 and 0.94 dB with it at 5e-5.  Both are within the
agreement row's 2 dB.  No run was made at a reltol tighter than 2.5e-5,
and the mismatch samples and ff were not rerun.

Sixth study, breakpoint-free LO edges
-------------------------------------

The LO fixture (benches/board.spice) drove each phase from a pulse source,
which puts a breakpoint at each of its four corners, 16 in each LO period,
after each of which ngspice restarts its integration at first order.  Each
phase is now a behavioural source of the same trapezoid computed from
time: the four waveforms of a 2 ns period matched the pulse sources within
3e-14 V over 7 ns in a deck of the fixture alone.

The decks of the tt run of the CI of commit 67127c6 (code (-20, 4), SI at
0 degrees, extracted I path) were rerun with the new fixture at several
reltols, eight at a time on this machine.  Each low-level figure is the
change of the (I, Q) response over 100 to 200 ns against the run at a
quarter of the reltol, as a share of the response; each full-level figure
is the change of the residual as a share of the SI, with the depth against
the converged SI response (si_load at 7.5e-5).

.. list-table::
   :header-rows: 1

   * - Run
     - LO fixture, reltol
     - Accepted time points
     - Change against the quarter reltol
   * - si_mid (40 ns window)
     - pulse, 1e-3
     - 11,313
     - not rerun
   * - si_mid (40 ns window)
     - trapezoid, 1e-3
     - 9,353
     - not rerun
   * - si_load, SI alone
     - pulse, 2e-4
     - 28,698
     - 0.34% against the trapezoid at 7.5e-5
   * - si_load, SI alone
     - trapezoid, 1e-3
     - 13,312
     - 3.20%
   * - si_load, SI alone
     - trapezoid, 3e-4
     - 22,801
     - 0.22%
   * - si_load, SI alone
     - trapezoid, 2e-4
     - 26,480
     - 0.13%
   * - replica alone at (-17, 6)
     - pulse, 2e-4
     - 28,708
     - 0.26% against the trapezoid at 7.5e-5
   * - replica alone at (-17, 6)
     - trapezoid, 3e-4
     - 22,756
     - 0.38%
   * - replica alone at (-17, 6)
     - trapezoid, 2e-4
     - 26,529
     - 0.34%
   * - full_1, SI and replica at full level
     - pulse, 1e-4
     - 53,945
     - 0.153% of the SI (36.84 dB)
   * - full_1, SI and replica at full level
     - trapezoid, 2e-4
     - 39,682
     - 0.048% of the SI (37.87 dB)
   * - full_1, SI and replica at full level
     - trapezoid, 5e-5
     - 65,505
     - reference (37.64 dB)

The converged depth with the trapezoid, 37.64 dB, is the depth of the
pulse fixture's run at 2.5e-5 (37.61 dB, fifth study), so the new fixture
changes the integration and not the circuit.  The full-level run at 2e-4
meets the bar of 0.1% of the SI at tt with 26% fewer points than the
pulse run at 1e-4.  The low-level runs do not meet it: at 3e-4 the SI
response moved 0.22% and the replica's 0.38%, and 2e-4 was hardly better
for the replica (0.34%) at 16% more points, so the bench takes 3e-4 and
the first pass stays on the pending list (cancel_convergence).  The ss
and ff runs are rerun at a quarter reltol below.

The same records show why the low-level runs cannot be shortened.
Against the fit over 100 to 200 ns of the runs at 7.5e-5, a fit from
80 ns moved the response by 0.48%, from 60 ns by 2.3%, and windows of 60
or 80 ns instead of 100 by 0.08 to 0.25%.  A fit with one settling decay
(measure.settling_tone_fit) over 40 to 140 ns came within 0.15 to 0.25% of
one with two decays over 40 to 200 ns, whose time constants were 14 ns and
83 to 280 ns: the slow one, about the board capacitor's 1 nF in the
source's 50 ohm and the port, leaves too little of a short window to fit.

The cancel run was restructured at the same time.  The compression
transient (about 30% of a run) is gone, and the VM's compression is
printed once a corner by the distortion bench (make distortion).  The
replica's half-axes come from two runs at the guessed loading with the
droop held at zero, and a third run at the model's code when its loading
lies more than two units away, which fits the droop.  ``signoff sim
signoff/delmix.toml cancel --corner CORNER --samples 0`` on the extracted
I path, three corners at once with the distortion bench beside them, gave
the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica runs
     - First code
     - Predicted (dB)
     - Measured (dB)
     - model_error_db
     - Accepted time points
     - CPU s
   * - tt
     - (-20, 6), (-6, 20)
     - (-20, 4)
     - 36.45
     - 37.03
     - 0.58
     - 116,005
     - 2,050
   * - ss
     - (-23, 8), (-8, 23)
     - (-10, 18)
     - 34.04
     - 32.76
     - 1.28
     - 119,617
     - 2,235
   * - ff
     - (14, 5), (5, 14), (2, 20)
     - (3, 20)
     - 36.36
     - 37.26
     - 0.90
     - 137,680
     - 2,440

No run needed a correction.  At ss the first code is the one that the
CI of commit 67127c6 chose, (-10, 18), and its prediction moved from 39.27
to 34.04 dB while the measured depth moved from 32.60 to 32.76 dB, so the
miss fell from 6.67 dB (8.6 dB with the full level converged) to 1.28 dB.
Three things changed in that first pass at once: the LO fixture, the
replica runs' loading (31 instead of 29, from a guess of (-10, 21)
instead of (-10, 19)), and the droop, held at zero instead of fitted as
0.0010 + 0.0019j through the compression run's small code at loading 4
(misfit 6.0e-4).  Which of them moved the prediction was not separated.
The ss run's own decks (from the CI of commit 61bf50e, the same run to
the printed digit) were then rerun at a quarter of their reltols.  The
full-level run at 2e-4 is not converged at ss: against 5e-5 (67,522
points) its residual moved 0.63% of the SI, and the depth at (-10, 18)
read 32.81 dB against 30.68 dB converged, the converged depth of the
pulse fixture at 2.5e-5 (30.63 dB, fifth study).  si_load at 3e-4 moved
0.71% against 7.5e-5.  So at ss both passes carry integration errors of
the size of the residual, and with the full level converged the first
code would miss its prediction by about 3.4 dB; the replica runs at ss
were not rerun.  The ff run's decks fared the same: full_1 at 2e-4 moved
0.99% of the SI against 5e-5 (64,102 points), 37.18 against 35.35 dB at
(3, 20), and si_load at 3e-4 moved 1.07% against 7.5e-5.  The settings
meet the bar at tt only.  The distortion bench printed
-0.040, -0.021 and +0.000 dB of VM compression at (2, 2) at tt, ss and ff
(45,163 to 47,013 points a run).

Half-axis responses
-------------------

Low-level replica runs alone at tt (0.5 GHz LO, -26 dBm replica, fitted
over 100 to 200 ns, reltol 1e-3 and a 20 ps maximum step) gave these
ratios.  A response that is odd in the code would give 1 at 0 degrees.

.. list-table::
   :header-rows: 1

   * - Ratio
     - I output
     - Q output
   * - -R(-16, -8)/R(16, 8)
     - 1.032 at -4.2 degrees
     - 1.029 at -4.3 degrees
   * - -R(-8, -16)/R(8, 16)
     - 1.107 at -3.0 degrees
     - 1.107 at -3.2 degrees

The same four runs give the nominal table of the bench.  They were made
with the cancel deck of commit dd748b3, then with an op before the
transient, at reltol 1e-3, before the study below set reltol 1e-4.  Both runs of a ratio share the settings, and the study found
the SI response 0.28% off at reltol 1e-3, so the ratios are known to about
that.

Simulator settings, first study
-------------------------------

These settings were chosen from runs at tt with the SI at 0 degrees and the
code at (-18, -1): the SI alone at -38 dBm, and the SI and the replica at
full level, with the same deck.  Every phasor below is fitted over the
same window (100 to 200 ns), so that only the simulator settings differ.  The reference is
reltol 1e-4 with a 10 ps maximum step.

.. list-table::
   :header-rows: 1

   * - reltol
     - Maximum step
     - SI response, I output
     - SI change
     - Residual change (of the SI)
     - Depth
     - CPU s, SI run and full run
   * - 1e-3
     - 20 ps
     - 1.0403
     - 0.28%
     - 1.22%
     - 32.78 dB
     - 172 and 174 (200 ns)
   * - 1e-4
     - 20 ps
     - 1.0427
     - 0.075%
     - 0.020%
     - 32.33 dB
     - 360 and 353 (200 ns)
   * - 1e-4
     - 10 ps
     - 1.0427
     - reference
     - reference
     - 32.27 dB
     - 545 and 534 (300 ns)

SI responses are differential output volts per full-level SI, that is the
low-level run scaled by 20 dB.  At reltol 1e-3 the residual moved by half
its own size, so the depth looked right only by chance.  reltol 1e-4 with a
20 ps step agrees with the reference within 0.1 dB of depth, at the same
CPU per nanosecond as the 10 ps step, and the full-level runs use it.  The
low-level runs see the SI or the replica alone, where reltol 1e-3 moved the
response by 0.28% at half the CPU, so they take reltol 1e-3 with the same
20 ps step.  The runs of the results below were made before that change,
with every run at reltol 1e-4.  Device bypass is not set.

Fitting window
--------------

A first-pass run is fitted with a DC term and the 2.5 MHz tone over
100 ns, a whole number of LO periods, after 100 ns of settling.  The TIA
output settles from the tone's start with a time constant of about 13 ns:
the SI-alone run above was 58 mV off a fitted steady state in its first
20 ns and 0.11 mV off from 80 to 100 ns, on a 104 mV tone.  Against a fit
over 100 to 299 ns with three harmonics, the 100 ns window gave the SI
response within 0.21%.

A full-level run is fitted over half a period of the offset, 100 to
300 ns, with a term for the third harmonic.  Its output carries the
residual tone and its second and third harmonics (23.7, 1.6 and 1.1 mV at
the I output in a schematic run at tt), and over part of a period the
third harmonic leaks into the tone.  The full-level run of the sign-off at
tt on the extracted I path (commit 07a3243, code (-17, 6), residual about
105 mV) shows it.

.. list-table::
   :header-rows: 1

   * - Fit
     - 100 to 200 ns
     - 100 to 250 ns
     - 100 to 300 ns
   * - tone alone, I output (mV)
     - 95.8 + 26.8j
     - not fitted
     - 101.1 + 29.5j
   * - tone and third harmonic, I output (mV)
     - 98.3 + 27.3j
     - 101.1 + 29.5j
     - 101.2 + 29.5j
   * - tone and third harmonic, Q output (mV)
     - -12.7 + 108.0j
     - -14.1 + 106.9j
     - -15.1 + 106.6j

A second-harmonic term as well made the fit ill-conditioned, and the
tone moved by up to 14 mV between windows, so it is left out.  The two
mismatch samples of the same run moved by 0.7 to 4.7 mV between the
100 to 250 ns and 100 to 300 ns fits with the third harmonic, about 0.4% of
the SI, so the window stays at 100 to 300 ns.  Over a whole period the
harmonics would drop out by themselves, at twice the CPU.

CPU
---

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU s, one thread
   * - low level (SI or replica alone)
     - 200 ns
     - 451 to 503
   * - full level
     - 500 ns
     - 990 (tt), 1071 and 907 (ss)

These are the bench's own figures from the runs below, with four to six
other simulations sharing the eight cores.  A cancel run makes six or seven
low-level runs and one or two full-level runs, 3,852 CPU seconds at tt and
4,393 at ss, against a budget of 600.  The study above ran at about 1.8 CPU seconds per simulated
nanosecond at reltol 1e-4, and these runs at about 2.3.  The budget is not
met.  One full-level run over a whole period at reltol 1e-4 already takes
more than the budget.

Results
-------

The bench ran with ``signoff sim signoff/delmix.toml cancel --corner CORNER
--samples 0`` on commit dd748b3, on the schematic, with the SI phases of the
sign-off (0 degrees at tt, 45 degrees at ss).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Nominal guess
     - (-18, 0), left by the SI, one more replica run at (-17, -8)
     - (-18, 21)
   * - Replica fit misfit, droop k
     - 2.1e-4, 0.040 + 0.015j
     - 4.4e-4, 0.030 + 0.010j
   * - First code, predicted depth
     - (-18, -1), 31.9 dB
     - (-18, 20), 38.3 dB
   * - first_cancel_db
     - 32.3 dB
     - 27.3 dB
   * - model_error_db
     - 0.35 dB
     - 11.0 dB
   * - Corrected code
     - (-18, -1), kept, so no second full-level run
     - (-20, 22), predicted 38.0 dB
   * - cancel_db
     - 32.3 dB
     - 42.3 dB
   * - cpu_s
     - 3852
     - 4393

At tt the first code is the corrected code, the depth meets the 24 dB
limit and the 27 dB stretch, and the model's prediction is within 0.35 dB,
inside the 2 dB of the agreement row.  The same code in the study above
read 32.33 and 32.27 dB at reltol 1e-4 over 100 to 200 ns.

At ss (-40 C) the full-level run fell 11 dB short of the prediction, and the
correction moved the code by two steps on each axis, after which the final
code measured 42.3 dB.  The full-level responses therefore differ from the
low-level runs by several percent there, in the SI path, the VM or both.
The model does not carry the compression of either at full level yet,
which is the likely cause.  The agreement row is judged at tt only.
The operating point reached the running state in every run at tt and at ss
-40 C without guesses on nodes inside rx_path.

Not run
-------

The settling of the full-level runs was checked only on the tt run's
full_1 record: a whole-period window from 80 ns instead of 100 ns moved the
residual by 0.03% of the SI (32.27 against 32.31 dB), and one from 40 ns by
0.11%.  The ff corner, the mismatch samples, the replica weights at
(16, 16), (22, 22) and (31, 0) and the eight-phase record of the agreement
row were not run.

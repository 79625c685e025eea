Cancel bench accuracy
=====================

The cancel bench (``python3 -m delmix.cancel_bench``, run by the sign-off
once for each corner and mismatch sample) chooses the canceller code in two
passes on one netlist and seed, and measures the cancellation at full level.
This note gives the runs that it makes, the simulator settings and fitting
windows that it uses and why, and the figures it gave.  Every figure below
comes from the schematic.  No extracted layout was simulated.

Runs of one cancel run
----------------------

The first pass is made 20 dB below full level, where the TIAs stay linear.
The SI alone at mid code points, through a nominal table of replica
responses, to the code that the SI needs.  The nominal table only picks the
quadrant and the loading of the replica runs.  Three replica runs in that
quadrant feed the model in ``delmix/canceller.py``.  When the model's
solution leaves the quadrant, one more replica run is made in the
neighbouring quadrant and the model is fitted again.  The SI alone is then
run at the code that the fitted model wants, and the model picks the first
code with the SI at both loadings and predicts its depth.

.. list-table::
   :header-rows: 1

   * - Run
     - Level
     - Code
     - Fitted over
   * - si_mid
     - SI alone, -38 dBm
     - (16, 16)
     - 100 to 200 ns
   * - replica, three runs
     - replica alone, -26 dBm
     - two of the guessed loading s = abs(a) + abs(b), spanning both axes,
       and one of loading s - 8 (s + 8 where s is under 20)
     - 100 to 200 ns
   * - si_load
     - SI alone, -38 dBm
     - the code that the fitted replica wants with the SI of si_mid
     - 100 to 200 ns
   * - full_1
     - SI -18 dBm and replica -6 dBm
     - the model's first code
     - 100 to 300 ns
   * - full_2
     - as full_1
     - the code corrected once from the residual of full_1
     - 100 to 300 ns

The model holds one complex response per code step for each half-axis
(a > 0, a < 0, b > 0, b < 0) and each output, and a droop
g(s) = 1/(1 + k s) with a complex k, all fitted to the three replica runs.
The SI response is a straight line in s through its two runs.  Codes of
one loading pass SI responses up to 0.5% apart, so two runs less than 6
apart in s give no slope, and the SI of the run nearer in s is taken.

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
   * - code_a, code_b, first_code_a, first_code_b
     - The final and the first code
   * - cpu_s
     - CPU seconds of all the run's simulations

Each run fails when ngspice fails or its log reports an error or a node
that does not exist, when an output pair leaves vcm by more than 50 mV at
any sample of the fitted window, or when ibias_i differs by more than 1e-4
between runs.  The deck guides the operating point with .nodeset only on
the outputs and the virtual grounds (out_* and xdut.sum_*).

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

Simulator settings
------------------

The settings were chosen from runs at tt with the SI at 0 degrees and the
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

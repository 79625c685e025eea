CPU time of the benches
=======================

CI runs every bench of both configurations at every corner, and it must
finish within 120 minutes on a machine of 2 cores.  CPU seconds of the same
run differ about 6.5 times between the project's machines, so the budget is
kept in ngspice's own counts, which do not depend on the machine: accepted
time points, rejected time points and Newton iterations.  Seconds are given
beside them, each with the reference run of its machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
   * - cancel
     - About 90,000 accepted time points a run, which is about 20
       CPU-minutes at the 13 ms a point of the slower machine, so that
       the nine runs of CI fit two cores in five rounds
   * - model
     - At most 5% of CI, with no whole-channel transient

Every transient deck ends with ``rusage accept rejected totiter time``, so
its log holds the three counts and the analysis time.  ``make cpu`` sums
them per bench and corner from a sign-off run folder (build/signoff/delmix,
or another with ``make cpu RUN=FOLDER``) and fails on a log that it cannot
read.  The nf bench has no transient, and its log gives the analysis time
alone.  The cancel bench also prints its own CPU seconds (cpu_s).

This machine's speed
--------------------

``make reference`` runs benches/reference.sp, a 31-stage ring oscillator
of ngspice's built-in BSIM4 devices over 200 ns with a 5 ps maximum step,
and prints its CPU seconds and counts.  The deck needs no kit, and it must
stay as it is, so that its seconds per accepted time point compare
machines.  On commit 746bde2 it took 14.8 CPU s on this machine of eight
cores, with two cancel runs and other simulations beside it.

.. list-table::
   :header-rows: 1

   * - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
     - Per accepted point (ms)
   * - 40,010
     - 0
     - 120,659
     - 14.9
     - 0.373

The bench runs below were made within the same half hour.

A cancel run in counts
----------------------

``make r9`` on commit 67e44c8 ran the cancel bench eight times at tt,
0.5 GHz, on the extracted I path, three at a time (the record of
cancellation at eight SI phases).  The run with the SI at 0 degrees made
every kind of transient that the bench has:

.. list-table::
   :header-rows: 1

   * - Transient
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - ``si_mid``, low level
     - 15,598
     - 2,793
     - 66,589
     - 157
   * - ``replica_-16_6``, low level
     - 15,948
     - 2,771
     - 67,306
     - 172
   * - ``replica_-6_16``, low level
     - 15,937
     - 2,774
     - 67,257
     - 169
   * - ``replica_-13_1``, low level
     - 15,964
     - 2,786
     - 67,386
     - 177
   * - ``si_load``, low level
     - 15,598
     - 2,793
     - 66,599
     - 221
   * - ``full_1``, full level
     - 54,305
     - 18,549
     - 251,718
     - 697
   * - ``full_2``, full level
     - 54,238
     - 18,585
     - 251,761
     - 671
   * - whole run
     - 187,588
     - 51,051
     - 838,616
     - 2,265

Every low-level transient of the eight runs took 15,598 to 15,968
accepted time points (200 ns at reltol 1e-3, about 78 a nanosecond) and
131 to 243 s, and every full-level one 54,233 to 54,644 (300 ns at reltol
1e-4, about 181 a nanosecond) and 567 to 794 s.  A point thus costs 8 to
15 ms here, 22 to 41 reference points.  The counts hardly move between
runs, while the seconds move by up to 85% with the load on the machine.

.. list-table::
   :header-rows: 1

   * - SI phase (degrees)
     - Transients, low and full level
     - Accepted time points
     - Newton iterations
     - Analysis time (s)
   * - 0
     - 5 and 2
     - 187,588
     - 838,616
     - 2,265
   * - 45
     - 5 and 1
     - 133,222
     - 586,267
     - 1,638
   * - 90
     - 5 and 2
     - 187,905
     - 837,213
     - 1,991
   * - 135
     - 5 and 1
     - 133,316
     - 585,758
     - 1,520
   * - 180
     - 6 and 2
     - 203,674
     - 906,877
     - 2,283
   * - 225
     - 4 and 1
     - 117,803
     - 520,239
     - 1,420
   * - 270
     - 5 and 1
     - 133,685
     - 587,131
     - 1,499
   * - 315
     - 4 and 1
     - 117,836
     - 520,219
     - 1,243

At 1 GHz the LO edges come twice as often.  The run with the SI at 45
degrees (``tools/records.py carriers``, commit be36e11) took 21,596 points in each of
its five low-level transients and 83,906 and 83,967 in its two full-level
ones, 275,853 in all.  At 0.15 GHz the four runs of the same record
(commits 4ec847a and 6b4211e) took 11,757 points in each low-level
transient and 26,707 to 26,793 in each full-level one, 85,578 to 112,239
in all, so only there does a run come near the budget.

A cancel run at 0.5 GHz therefore takes 117,803 to 203,674 accepted time
points against the budget of about 90,000, 1.3 to 2.3 times too many.  One
full-level transient alone takes 60% of the budget, which leaves room for
two of the four to six low-level ones.  The budget is unmet and stays on
the pending list (r13_ci_cpu).

The other benches in counts
---------------------------

``signoff sim signoff/delmix.toml gain nf stability startup vground
--corner tt --samples 0 -j 1 --out build/cpu/tt`` on commit be36e11 ran
every other bench at tt with the extracted I path, and ``make cpu
RUN=build/cpu/tt`` summed the counts.  The short benches run at -40 C and
85 C at every corner in CI, and vground at 27 C.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - gain
     - tt 27 C
     - 17,683
     - 2,076
     - 74,198
     - 110
   * - gain
     - tt -40 C
     - 18,202
     - 2,595
     - 79,494
     - 175
   * - gain
     - tt 85 C
     - 18,021
     - 1,175
     - 72,983
     - 138
   * - stability
     - tt -40 C
     - no transient
     - 
     - 7,254
     - 11
   * - stability
     - tt 85 C
     - no transient
     - 
     - 4,692
     - 7
   * - startup
     - tt -40 C
     - 3,044
     - 8
     - 6,422
     - 6
   * - startup
     - tt 85 C
     - 3,043
     - 7
     - 6,443
     - 8
   * - vground
     - tt 27 C
     - no transient
     - 
     - 5,754
     - 6
   * - nf
     - tt -40 C and 85 C
     - no transient
     - 
     - not printed
     - 0

The startup and vground decks reset the circuit between their runs, and
ngspice starts its counts again at a reset, so their rows give the last
of the four start-ups and the last AC run alone.  The nf deck prints the
analysis time alone, which reads 0 s.  A gain run takes about 18,000
points, a fifth of a cancel run's budget, and the other benches are far
below it.  Nine cancel runs at their measured counts (about 1.4 million
points) are about nine tenths of the points of CI.  The model bench runs
no transient.  ``signoff sim signoff/delmix.toml model --corner tt,ss,ff``
on commit 6869097 printed 3.4, 5.4 and 3.4 CPU s (its own cpu_s), against
some 25,000 CPU s of CI, so it takes well under its 5%.

Earlier runs in seconds
-----------------------

The runs below were made before the decks printed their counts, so they
give CPU seconds alone, from machines whose reference run was not taken.

Single runs
~~~~~~~~~~~

These runs were made with ``signoff sim`` while other simulations shared
the eight cores, so they read high against an idle core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU seconds
     - Netlist
   * - gain
     - tt 27 C, 450 ns of 100 ns phase steps (before)
     - 724
     - schematic
   * - gain
     - tt 27 C, 250 ns of 60 ns phase steps, last 10 LO periods of each
       averaged
     - 397
     - schematic
   * - stability
     - tt -40 C and 85 C, with every finger of the drawn rx_path
     - 794 and 77
     - extracted
   * - stability
     - tt -40 C and 85 C, fingers joined by layout/simnetlist.py
     - 76 and 23
     - extracted
   * - nf
     - tt -40 C and 85 C, every finger
     - 36 and 27
     - extracted
   * - cancel, low-level run
     - 200 ns at reltol 1e-3, SI or replica alone
     - 136 to 178
     - schematic
   * - cancel, full-level run
     - 500 ns at reltol 1e-4
     - 896 and 906
     - schematic

The gain bench with 60 ns steps read 27.75 dB at tt against 27.87 dB with
100 ns steps, and a run with reltol 1e-4 and a 10 ps maximum step read
27.81 dB with 70 ns steps, so the shorter steps cost about 0.1 dB of
settling.  ngspice's trtol of 20 saved a third of the CPU but moved the
gain by 0.15 dB, and device bypass, KLU and a looser vntol saved nothing,
so none of them is used.

The gain bench on the extracted I path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain bench now steps its tone every 30 ns, fits each step's settling
tail with one exponential, and caps ngspice's time step at 10 ps.  Before,
it stepped every 60 ns, averaged the last 10 LO periods of each step and
capped the step at 25 ps.  Every run in the table simulated the extracted
rx_path with ``signoff sim signoff/delmix.toml gain --corner CORNER`` (with
``--at step=...`` for the 60 ns and 120 ns runs at ss and the 120 ns runs
at tt) while other simulations shared the eight cores.  The 120 ns runs
are the settling reference: their steps settle to within 0.1% and they
read the same with the fit as with the average.  The runs marked reltol
1e-4 are the final deck of their corner run by hand in ngspice with
reltol 1e-4 and the sign-off's own settings file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Commit
     - CPU seconds
     - gain_db
     - power_mw
   * - tt -40 C
     - 60 ns steps, averaged, 25 ps
     - 07a3243
     - 367
     - 28.44
     - 22.26
   * - tt -40 C
     - 120 ns steps, averaged, 25 ps
     - 07a3243
     - 733
     - 28.74
     - 22.25
   * - tt -40 C
     - 30 ns steps, fitted, 25 ps
     - c32c02d
     - 178
     - 28.77
     - 22.25
   * - tt -40 C
     - 30 ns steps, fitted, 10 ps
     - f2d1c84
     - 220
     - 28.90
     - 22.24
   * - tt -40 C
     - 30 ns steps, fitted, 10 ps, reltol 1e-4
     - f2d1c84
     - 548
     - 28.90
     - 22.24
   * - tt 85 C
     - 60 ns steps, averaged, 25 ps
     - 07a3243
     - 317
     - 27.62
     - 30.69
   * - tt 85 C
     - 30 ns steps, fitted, 25 ps
     - c32c02d
     - 198
     - 27.88
     - 30.69
   * - tt 85 C
     - 30 ns steps, fitted, 10 ps
     - f2d1c84
     - 179
     - 27.89
     - 30.68
   * - tt 27 C
     - 60 ns steps, averaged, 25 ps
     - 07a3243
     - 313
     - 28.13
     - 26.78
   * - tt 27 C
     - 30 ns steps, fitted, 25 ps
     - c32c02d
     - 211
     - 28.36
     - 26.78
   * - tt 27 C
     - 30 ns steps, fitted, 10 ps
     - f2d1c84
     - 174
     - 28.41
     - 26.76
   * - ss -40 C
     - 60 ns steps, averaged, 25 ps
     - c32c02d, read by 07a3243
     - 359
     - 27.98
     - 17.65
   * - ss -40 C
     - 120 ns steps, averaged, 25 ps
     - c32c02d, read by 07a3243
     - 813
     - 28.77
     - 17.64
   * - ss -40 C
     - 30 ns steps, fitted, 25 ps
     - c32c02d
     - 205
     - 28.75
     - 17.64
   * - ss -40 C
     - 30 ns steps, fitted, 10 ps
     - f2d1c84
     - 196
     - 28.73
     - 17.64
   * - ss -40 C
     - 30 ns steps, fitted, 10 ps, reltol 1e-4
     - f2d1c84
     - 505
     - 28.73
     - 17.64
   * - ss 85 C
     - 60 ns steps, averaged, 25 ps
     - c32c02d, read by 07a3243
     - 313
     - 16.20
     - 23.27
   * - ss 85 C
     - 30 ns steps, fitted, 25 ps
     - c32c02d
     - 157
     - none, fit refused
     - none
   * - ss 85 C
     - 30 ns steps, fitted, 10 ps
     - f2d1c84
     - 181
     - none, fit refused
     - none

The output settles after each phase step with a time constant of 15.8 to
16.1 ns at tt and 20.3 to 20.9 ns at ss -40 C, so 60 ns steps left each
level 2 to 8% of the step short of its settled value, and the old bench
read 0.23 to 0.31 dB low at tt and 0.79 dB low at ss -40 C.  The fitted
30 ns steps read within 0.03 dB of the 120 ns runs at both corners with the
same 25 ps cap.  The
fit moves each level by 26% of the tone at tt and 33% at ss -40 C, and the
post refuses a fit that moves a level by more than 50% or leaves a
residual above 1% of the tone.

The 10 ps cap matters at tt -40 C, where the 25 ps runs read 0.13 dB
lower and their levels carried about 0.3 mV of numerical ripple, and it
moved the other corners by 0.05 dB or less.  With reltol 1e-4 as well,
the final deck read 28.903 dB at tt -40 C and 28.732 dB at ss -40 C,
against 28.896 and 28.730 dB without, at about 2.7 times the CPU.  The
120 ns runs share the 25 ps cap, so they judge the settling and not the
time step.  Runs made by hand in ngspice without the sign-off's settings
file (``ngbehavior=hsa``) read up to 0.1 dB apart from these and are not
used.

At ss 85 C the bench gives no figure.  The steps there do not settle as
one exponential (fit residual 1.72% of the tone, time constant 34 ns).
The record shows a slow differential drift from the LO start through all
four steps, and the refused fit puts the tone's output at 45 mV against
124 to 140 mV at the other corners.  The last period of each step alone reads 17.5 dB,
and the 60 ns bench read 16.2 dB, as in the sign-off run.  That was the
n-side LO driver losing its pulse (see the note on the gain collapse at
ss 85 C).  With the driver mended, the fitted bench reads 28.83 dB at ss
85 C in one run of ``signoff sim signoff/delmix.toml gain --corner ss --at
temp=85`` on commit 4baac2d, extracted.

At tt and ss a run took 313 to 367 CPU seconds before and takes 174 to
220 now.  ff was not run.  If ff is alike, the seven CI runs of the bench
drop from about 38 to about 23 CPU-minutes.  Three other ideas were not run.  A maximum step
above 25 ps would change little, because only 12 of the 25,000 steps of a
25 ps run reached the cap.  Fewer phase steps with the Q outputs would
read the Q path's gain into the figure, and the row judges the I path
alone.  The bench already saves only the four vectors it reads.

Where a cancel run's CPU goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 20 ns piece of the tt full-level deck of the sign-off run of commit
5b48872 (extracted rx_path, reltol 1e-4), run by hand with ``rusage all``
on a quiet core, took 44 CPU s: 2,146 circuit equations, 3,585 accepted
and 1,214 rejected time points, 3.4 Newton iterations a point, and 70% of
the time in loading the devices.  The channel holds 323 MOSFETs, 220 of
them in the vector modulator, of which about 100 form its static code
decoder.  Each accepted time point costs about 13 ms, at either reltol.
Time points crowd at the LO edges: 180 a nanosecond at reltol 1e-4, 145 at
2e-4 and 79 at 1e-3, of which about a quarter sit at the 20 ps cap between
edges.  Gear integration gave 1,808 rejected points instead of 1,214 and
took two thirds longer.

So a cancel run's CPU is set by how many nanoseconds it simulates at which
tolerance: in the sign-off run, five low-level runs of 200 ns at reltol
1e-3 (about 1,000 s) and one or two full-level runs of 300 ns at 1e-4
(about 700 s each).  The accuracy study of the cancel bench (cancel
accuracy note, second study) found that the replica runs need reltol
2e-4, which adds about 80% to their time points.  Shorter windows with a
settling decay in the fit and 100 pF couplings cut one cancel run at tt to
1,482 CPU s, against 2,609 s for the same run in the sign-off of 5b48872,
but moved its model's prediction 8.7 dB off the transistors and scattered
the replica fits, so the bench does not use them.  Nine cancel runs at
that figure would still take about 220 CPU-minutes, past the 180 of the
whole CI, before the 60 CPU-minutes of analysis that the gain, stability,
startup and nf benches took in that run.

The CI run
~~~~~~~~~~

A fresh clone of commit 5b48872 ran ``bash .ci/run`` with an empty HOME on
this machine of eight cores.  For its first 30 minutes four cancel runs and
up to six short runs of other records shared the cores with it.  The table
gives ngspice's analysis time summed per bench from the sign-off's logs
(``python3 -m delmix.cpu build/signoff/delmix``), read after the run.  The
stability and startup rows include the reruns of the three planted faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Transients
     - Analysis seconds in all
     - Longest transient (s)
   * - cancel (9 runs)
     - 59
     - 22,685
     - 896 (a full-level transient)
   * - gain
     - 7
     - 2,870
     - 485
   * - stability
     - 18
     - 518
     - 118
   * - startup
     - 12
     - 201
     - 30
   * - nf
     - 6
     - 6
     - 2

A cancel run took 1,762 to 2,714 CPU seconds by the bench's own cpu_s:
five low-level transients of 176 to 266 seconds, and one full-level
transient of 708 to 799 seconds, with a second of 697 to 896 seconds in the
five runs whose code the correction moved.  The gain bench's runs took 410
seconds on average here, against 174 to 220 on a quieter machine.  The
benches' analysis times add to about 440 minutes, more than the run's 405
CPU-minutes of user time, because ngspice's analysis time read 16% above
the cancel bench's own CPU seconds (19,547 in all) on the shared cores.
Either way CI takes far more than its 180 CPU-minutes, and a machine of 2
cores would not finish it within 120 minutes.  The budget is on the
pending list.

The whole run (``time make test``) took 77 minutes 54 seconds of wall time
and 405 CPU-minutes of user time: pytest, the layout, delmix.toml with its
three planted faults (246 s), and rx_path.toml with its drc, lvs, pex,
stability and planted fault (about 5 minutes), which ended in SIGNOFF PASS.
delmix.toml ended in SIGNOFF FAIL only because its pending list still held
five rows that the run met, which the sign-off refuses.  Those rows were
then taken off the list, which nothing else that the run reads depends on.

A second fresh clone, of commit 1210b89, ran ``bash .ci/run`` the same way
on the same machine without other simulations beside it.  Within its first
41 minutes it repeated the figures of the first run exactly for gain, nf,
stability and startup, and to 0.1 dB for the first codes and depths of the
six mismatch samples.  Its wall and CPU time were not read, because it
had not finished when this record was written.

A third fresh clone, of commit 57a6951, ran ``bash .ci/run`` under
``/usr/bin/time`` with an empty HOME and CI=true on this machine of eight
logical cores, with no other simulation beside it.  It took 80 minutes 10
seconds of wall time and 469 CPU-minutes of user time (28,145 s), and both
configurations ended as the first run's would have without its stale
pending rows: delmix.toml in SIGNOFF OPEN with the floor row alone open
and its three planted faults caught (297 s), rx_path.toml in SIGNOFF PASS.
Every figure of the results table repeated the first run's within 0.03 dB, except that the tt
cancel run's model predicted 32.0 dB where it had predicted 32.2 dB, so
model_error_db read 1.32 dB against 1.17 dB.  ngspice's analysis time by
bench (``python3 -m delmix.cpu build/signoff/delmix``):

.. list-table::
   :header-rows: 1

   * - Bench
     - Transients
     - Analysis seconds in all
     - Longest transient (s)
   * - cancel (9 runs)
     - 59
     - 23,591
     - 980 (a full-level transient)
   * - gain
     - 7
     - 2,210
     - 360
   * - stability
     - 18
     - 492
     - 82
   * - startup
     - 12
     - 194
     - 20
   * - nf
     - 6
     - 5
     - 1

The cancel runs' own CPU seconds were 2,033 to 3,137 (23,627 in all),
against 1,762 to 2,714 in the first run: for most of the cancel runs all
eight logical cores carried an ngspice run, and each time point took
longer.  So the same commit's CPU time moves by about 15% with the load
on the machine, and CI stays at more than twice its 180 CPU-minutes.

A fourth fresh clone, of commit f78878a, ran the same way with nothing
beside it: 72 minutes 2 seconds of wall time and 427 CPU-minutes of user
time (25,645 s).  delmix.toml ended in SIGNOFF OPEN with the floor row
alone open and rx_path.toml in SIGNOFF PASS; every cancel run followed the
codes of the run of 57a6951, and model_error_db read 1.11 dB at tt.

The CI run of commit 3b75e83
----------------------------

A fresh clone of commit 3b75e83 ran ``bash .ci/run`` with an empty HOME and
CI=true on this machine of eight cores, with nothing else beside it.  Its
delmix.toml spec check met every row and took 2,821 s of wall time, its
four planted faults were caught in 2,081 s (vcm_divider_tap put the tt
model_error_db at 16.35 dB), and delmix.toml ended in SIGNOFF PASS about
80 minutes after the start.  rx_path.toml ended in SIGNOFF PASS, and
.ci/run exited 0 after 1 hour 24 minutes 59 seconds of wall time and
19,388 CPU s (323 CPU-minutes) of user time.  The
counts below are ``make cpu RUN=...`` on a copy of that run's spec folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - cancel (9 runs, 68 transients)
     - 9
     - 1,837,391
     - 465,031
     - 8,229,948
     - 15,166
   * - gain
     - 7
     - 124,951
     - 13,204
     - 524,996
     - 858
   * - stability
     - 6
     - 0
     - 0
     - 65,592
     - 68
   * - startup (last start-up of each run)
     - 6
     - 18,255
     - 40
     - 38,611
     - 53
   * - model
     - 3
     - 0
     - 0
     - 0
     - 7
   * - nf
     - 6
     - 0
     - 0
     - 0
     - 1

A cancel run took 171,585 to 229,727 accepted time points, about twice the
budget of 90,000, and 1,322 to 1,975 CPU s by its own cpu_s.  The added
compression transient takes 39,164 to 40,519 points of each.  The model bench
took under 0.05% of the analysis time.

The held VM's first pass at reltol 2e-4
----------------------------------------

A VM with every off slice dumped and its nodes held needs its SI and
replica runs at reltol 2e-4 for the model to meet the tt depth (design
failure note: the model misses the full-level depth with the held VM).
``signoff sim signoff/delmix.toml cancel`` on commit ec2628c (replica runs
at 2e-4, SI runs at 1e-3) took, by ``python3 -m delmix.cpu`` on its run
folder:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - CPU seconds
   * - tt
     - 7
     - 244,450
     - 71,104
     - 1,105,791
     - 2,565
   * - tt sample 1
     - 7
     - 245,975
     - 73,004
     - 1,120,673
     - 2,668
   * - tt sample 2
     - 7
     - 247,594
     - 72,936
     - 1,125,330
     - 2,688
   * - ss
     - 7
     - 248,949
     - 82,703
     - 1,189,760
     - 2,838
   * - ff
     - 7
     - 242,084
     - 71,408
     - 1,091,540
     - 2,431

The bench of commit 227b8a5, which also runs si_load at 2e-4 and drops one
replica run, took 225,594 to 233,348 points and 2,511 to 2,684 CPU s a run
over the same five runs.  At 1 GHz a run took 405,423 and 488,233
points (4,340 and 5,714 CPU s) and at 0.15 GHz about 124,800 points
(about 1,200 CPU s).  Eight runs shared the eight cores.

The held VM's bench of commit 07064ec
------------------------------------

Commit 07064ec brought the held VM back with si_mid fitted over 40 ns and
the compression run's full level over 100 ns after its settle, and no
longer carries the compression in the prediction.  ``signoff sim
signoff/delmix.toml cancel`` (tt with two samples, ss, ff; extracted I
path; these five runs, a planted-fault run and two 1 GHz runs shared the
eight cores) took, by ``python3 -m delmix.cpu`` on each run folder:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - CPU seconds
   * - tt
     - 6
     - 209,069
     - 62,191
     - 948,931
     - 1,752
   * - tt sample 1
     - 6
     - 210,430
     - 63,867
     - 961,767
     - 1,826
   * - tt sample 2
     - 6
     - 211,914
     - 63,899
     - 966,226
     - 1,744
   * - ss
     - 6
     - 214,065
     - 72,658
     - 1,023,116
     - 1,805
   * - ff
     - 6
     - 206,296
     - 62,476
     - 932,809
     - 1,788

At tt the six transients took si_mid 11,311 points (99 s), the
compression run 57,634 (481 s), the two replica runs 28,734 and 28,745
(280 and 218 s), si_load 28,698 (274 s) and full_1 53,947 (400 s).  No run
needed a second full-level run, which costs about 54,000 points more.
That is about 8% fewer points than the bench of 227b8a5 and within the
range of the VM without the dump in the CI of fc7649b (171,585 to 229,727),
still more than twice the 90,000 points of the budget.  A point costs more,
though: in the CI of 3d1ba4a below a cancel point took 9.9 ms of analysis
time against 6.9 ms in the CI of fc7649b, at the same 4.5 Newton
iterations a point, since the held VM's netlist is larger (a dump switch on
every slice, the hold capacitors and the dump filter), and that CI took
longer.

The CI run of commit 7c701c2
----------------------------

A fresh clone of commit 7c701c2, whose circuit, benches and tools are
those of a893468, ran ``bash .ci/run`` with an empty HOME and CI=true on
a machine of eight cores with nothing else beside it.  ``make reference``
there took 8.4 s, 0.210 ms an accepted point, against 0.373 ms on the
machine of the records above.  The delmix.toml spec check met every row in
2,009 s of wall time (agreement 0.74 dB at tt), its four planted faults
were caught in 1,252 s (vcm_divider_tap put the tt model_error_db at
6.24 dB), and both delmix.toml and rx_path.toml ended in SIGNOFF PASS.
.ci/run exited 0 after 56 minutes 1 second of wall time and 11,984 CPU s
(200 CPU-minutes) of user time.  ``python3 -m delmix.cpu`` on a copy of
the run's spec folder gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - cancel (9 runs, 55 transients)
     - 9
     - 1,951,459
     - 614,466
     - 9,005,495
     - 9,381
   * - gain
     - 7
     - 124,301
     - 13,232
     - 517,894
     - 535
   * - startup
     - 6
     - 18,257
     - 41
     - 38,609
     - 36
   * - stability
     - 6
     - 0
     - 0
     - 48,504
     - 45
   * - model
     - 6
     - 0
     - 0
     - 0
     - 4
   * - nf
     - 6
     - 0
     - 0
     - 0
     - 0

The counts are within 0.01% of those of 3d1ba4a, and the analysis time is
about half, near the ratio of the two reference runs (1.8). A cancel run
took 206,282 to 260,265 accepted time points and 983 to 1,230 CPU s by its
own cpu_s. On two cores of that machine the 11,984 CPU s need at least 100
minutes, and on the machine of 3d1ba4a at least 195, so the budget of
about 90,000 points a cancel run stays unmet. The agreement row read 0.74
dB at tt against 1.26 dB in the CI of 3d1ba4a at nearly the same counts;
the cause of that spread was not examined.

The CI run of commit dcb488a
----------------------------

A fresh clone of commit dcb488a, the first with the sorted extracted
netlist, ran ``bash .ci/run`` with an empty HOME and CI=true on the
eight-core machine of 7c701c2.  The delmix.toml spec check met every row
in 2,275 s (agreement 0.85 dB at tt), the planted faults were caught in
1,389 s, both configurations ended in SIGNOFF PASS, and .ci/run exited 0
after 1 hour 2 minutes 51 seconds of wall time and 13,646 CPU s of user
time.  The cancel runs took 1,951,397 accepted time points (206,292 to
260,419 a run), 614,368 rejected and 9,014,520 Newton iterations in
10,851 s of analysis time, the gain runs 124,301 points in 591 s, startup
18,257 points and stability 46,932 Newton iterations.  Two cores of this
machine took 2 hours 4 minutes 42 seconds for the same counts (below), so
the budget stays unmet.

The CI run of commit 3798185 on two cores
-----------------------------------------

A fresh clone of commit 3798185 (the circuit of 7c701c2) ran ``taskset -c
0,1 bash .ci/run`` with an empty HOME and CI=true on the same machine, so
that the sign-off ran two simulations at a time.  The delmix.toml spec
check took 5,833 s, the planted faults 1,522 s (1,252 s on eight cores),
and .ci/run exited 0 with both configurations in SIGNOFF PASS after
2 hours 4 minutes 42 seconds of wall time and 12,576 CPU s of user time.
A two-core machine of this speed therefore misses CI's 120 minutes by
about 5 minutes.  The cancel runs took 1,951,627 accepted time points,
614,259 rejected and 9,005,518 Newton iterations in 9,827 s of analysis
time, the gain runs 124,301 points in 543 s.  The counts moved by less
than 0.01% from the eight-core run, because the extracted netlist came out
in another element order (design failure note: the model's prediction
moved with the order of the extracted netlist).

The CI run of commit f82e721
----------------------------

A fresh clone of commit f82e721, with the drained noise equivalent and its
sources at 290 K, ran ``bash .ci/run`` with an empty HOME and CI=true on
the eight-core machine of 7c701c2, with nothing else beside it.  pytest
passed 285 tests, the delmix.toml spec check met every row in 2,391 s
(agreement 0.85 dB at tt, NF 11.9 dB at ff 85 C), the planted faults were
caught in 1,419 s, both configurations ended in SIGNOFF PASS, and .ci/run
exited 0 after 1 hour 5 minutes 42 seconds of wall time and 14,646 CPU s
of user time.  ``make reference`` in the clone afterwards took 9.7 s,
0.242 ms an accepted point.  ``python3 -m delmix.cpu`` on a copy of the
spec folder gave the cancel runs 1,951,397 accepted time points (206,292
to 260,419 a run), 614,368 rejected and 9,014,520 Newton iterations in
11,674 s of analysis time, the gain runs 124,301 points in 650 s, startup
18,257 points in 40 s, stability 46,932 Newton iterations in 47 s, and
the nf and model benches 7 and 8 s.  The transient counts are those of
dcb488a, because the circuit is the same.  The nf bench now adds four
single-frequency AC runs to its noise runs.

A fresh clone of commit 56db36e, whose nf bench runs its two LOs in one
control loop with the same output files, ran the same way: 286 tests
passed, the spec check met every row in 2,397 s with every figure of
f82e721, the faults were caught in 1,437 s, both configurations ended in
SIGNOFF PASS, and .ci/run exited 0 after 1 hour 6 minutes 9 seconds of
wall time and 14,503 CPU s of user time.  The counts were those above,
in 11,526 s of cancel analysis time, and ``make reference`` took 0.226 ms
an accepted point.

The four crossed cancel runs (``make crossed-cancel``, commit 41ca357,
four beside four short runs on the same machine) took 198,926 to 221,315
accepted time points and 1,265 to 1,400 s of analysis time each.  The S4
record (``make s4``, commit 3b36f7f, six runs at a time) took 330 to
358 s of wall time for each gain run at 1 GHz over three temperatures and
528 to 534 s for each at 0.15 GHz with 80 ns steps.  Copies of the
record's tt, 27 C gain decks of commit 3b36f7f, run again with reltol at
2.5e-4, a quarter of the default, moved the gain by 0.000 dB from rf at
0.15 GHz (28.913 dB), 0.006 dB from rep at 0.15 GHz (17.437 against
17.431 dB) and 0.012 dB from rep at 1 GHz (17.891 against 17.903 dB),
in 38,550, 38,578 and 26,370 accepted time points against 34,703, 34,722
and 17,684.

The CI run of commit 3d1ba4a
----------------------------

A fresh clone of commit 3d1ba4a, the held VM with the bench of 07064ec,
ran ``bash .ci/run`` with an empty HOME and CI=true on this machine of
eight cores, with nothing else beside it.  Its delmix.toml spec check met
every row in 3,770 s of wall time (agreement 1.26 dB at tt), its four
planted faults were caught in 1,700 s (vcm_divider_tap put the tt
model_error_db at 6.04 dB), and both delmix.toml and rx_path.toml ended in
SIGNOFF PASS.  .ci/run exited 0 after 1 hour 33 minutes 28 seconds of wall
time and 23,424 CPU s (390 CPU-minutes) of user time, against 1 hour 21
minutes 45 seconds and 17,352 CPU s for fc7649b.  ``python3 -m
delmix.cpu`` on a copy of the run's spec folder gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - cancel (9 runs, 55 transients)
     - 9
     - 1,951,577
     - 614,157
     - 9,004,990
     - 19,382
   * - gain
     - 7
     - 124,301
     - 13,232
     - 517,894
     - 1,167
   * - startup
     - 6
     - 18,257
     - 41
     - 38,609
     - 67
   * - stability
     - 6
     - 0
     - 0
     - 48,504
     - 91
   * - model
     - 6
     - 0
     - 0
     - 0
     - 6
   * - nf
     - 6
     - 0
     - 0
     - 0
     - 1

A cancel run took 206,369 to 260,403 accepted time points (the second is
ff sample 1, the only run whose correction moved the code and which
therefore ran full_2) and 1,619 to 2,520 s of analysis time.  The two
rounds of cancel runs (the ninth starts when one of the first eight ends)
and the planted fault's cancel run lie in series, about 75 of the 93
minutes.  On two cores of this machine the 23,424 CPU s need at least 195
minutes, past CI's 120.

The CI run of commit fc7649b
----------------------------

A fresh clone of commit fc7649b, whose circuit, benches and tools are those
of 3b75e83, ran ``bash .ci/run`` with an empty HOME and CI=true on this
machine of eight cores, with nothing else beside it.  Its delmix.toml spec
check met every row in 2,406 s of wall time (agreement 1.12 dB at tt), its
four planted faults were caught in 2,295 s (vcm_divider_tap put the tt
model_error_db at 16.35 dB), and both delmix.toml and rx_path.toml ended in
SIGNOFF PASS.  .ci/run exited 0 after 1 hour 21 minutes 45 seconds of wall
time and 17,352 CPU s (289 CPU-minutes) of user time.  ``python3 -m
delmix.cpu`` on a copy of the run's spec folder gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - Analysis time (s)
   * - cancel (9 runs, 68 transients)
     - 9
     - 1,837,307
     - 464,891
     - 8,229,003
     - 12,606
   * - gain
     - 7
     - 124,951
     - 13,204
     - 524,996
     - 1,089
   * - stability
     - 6
     - 0
     - 0
     - 65,592
     - 74
   * - startup (last start-up of each run)
     - 6
     - 18,255
     - 40
     - 38,611
     - 51
   * - model
     - 3
     - 0
     - 0
     - 0
     - 7
   * - nf
     - 6
     - 0
     - 0
     - 0
     - 1

A cancel run took 171,576 to 229,710 accepted time points and 1,029 to
1,549 CPU s by its own cpu_s.  The counts match those of 3b75e83 within
0.01%, while the seconds came out about 17% lower on the same machine.

The CI run of commit 67127c6
----------------------------

A fresh clone of commit 67127c6, with the spot-noise sweep in the nf bench
and the port nodes in the gain bench, ran ``bash .ci/run`` with an empty
HOME and CI=true on another machine of eight cores (Xeon at 2.0 GHz), with
nothing else beside it, from 07:55.  pytest passed 320 tests and the
layout was drawn and extracted.  ``make reference``, run once at 09:07
while the CI's eight cancel runs held every core, took 0.626 ms an
accepted point, against 0.226 ms on the machine of the runs above.  At
09:46, 111 minutes after the start, eight of the nine cancel runs had
ended and the ff run was on its replica runs, so the spec check had not
ended, and the faults and rx_path.toml had not run.  This run had not ended when this
record was written.  ``python3 -m delmix.cpu`` on a copy of the ended
runs gave each cancel run 207,919 to 260,419 accepted time points, the
counts of the earlier runs, in 3,998 to 5,267 s of analysis time against
1,134 to 1,374 s a run before, and each gain run 17,162 to 18,722 points in
240 to 291 s.  The nf runs took 2 to 7 s each.  The ended cancel runs
read every figure of the CI of commit 56db36e (tt 36.86 dB at (-20, 4)
with model_error_db 0.85 dB, ss 32.60 dB with 6.67 dB, and the samples'
31.58 to 38.50 dB).  The
ninth cancel run started when the first ended, about 75 minutes after the
start, and a run takes 70 to 90 minutes on this machine, so its spec check
alone takes about two and a half hours before the faults run, past CI's
120 minutes even on eight cores.

The datasheet runs
------------------

``make datasheet`` runs outside CI.  On commit a8faafc, with six jobs on
this machine, its eleven gain runs took 14,356 to 35,380 accepted time
points and 164 to 428 CPU s each by ``make cpu RUN=build/datasheet/NAME``.
The runs below 0.3 GHz step the tone every 80 ns and take the most points.
Its twelve nf runs took 2 to 5 CPU s each, and its model run 8.5 CPU s by
its own cpu_s.  The gain decks' reltol was checked against a rerun at a
quarter of it for the gain only (the S4 decks above); the input impedance
that the same runs print was not rerun at a quarter reltol.  The sim calls' own times add up
to 3,626 s.  The nf bench now also runs a spot-noise sweep from 1 kHz to
10 MHz at each LO.  A copy of the tt 85 C run deck with and without that
sweep, run one after the other while the cancel runs shared the machine,
took 2.20 against 0.98 s of analysis and 9.9 against 6.1 s of user time.

Breakpoint-free LO edges
------------------------

The LO fixture's phases are now behavioural sources of the trapezoid,
with no breakpoints, and the cancel run has no compression transient
(Cancel bench accuracy, sixth study).  ``signoff sim signoff/delmix.toml
cancel --corner CORNER --samples 0`` on the extracted I path, with the
three corners and the three distortion runs at once on this machine of
eight cores, where ``make reference`` read 15.0 CPU s and 0.375 ms an
accepted point on an idle machine in the same hour, gave these counts by
``make cpu``.

.. list-table::
   :header-rows: 1

   * - Run
     - Accepted time points
     - Rejected time points
     - Newton iterations
     - CPU s
   * - cancel, tt (five transients)
     - 116,005
     - 41,770
     - 569,931
     - 2,050
   * - cancel, ss (five transients)
     - 119,617
     - 50,786
     - 633,339
     - 2,235
   * - cancel, ff (six transients)
     - 137,680
     - 51,058
     - 673,397
     - 2,440
   * - distortion, tt, ss and ff (one each)
     - 45,163 to 47,013
     - 16,631 to 20,901
     - 222,674 to 247,846
     - 774 to 827
   * - gain, tt at 27, -40 and 85 C
     - 14,046 to 14,575
     - 1,770 to 2,513
     - 62,669 to 69,174
     - 279 to 302

A cancel run's transients: si_mid 9,188 to 9,529 points, each low-level
replica or SI run 22,301 to 23,401, and full_1 38,551 to 40,275.  The
runs before took 207,919 to 260,419 points, and the gain runs 17,162 to
18,722.  The cancel runs still average above the 90,000 points of the
budget, and ff, which made a third replica run, is above 130,000
(pending row r13_ci_cpu).

The CI run of 61bf50e
---------------------

A fresh clone of commit 61bf50e (``git clone``, ``CI=true``,
``HOME=$(mktemp -d)``, ``/usr/bin/time -v bash .ci/run``) ran on this
machine of eight cores from 13:33 to 15:26 on 2026-12-23: 1 h 53 min 7 s
of wall time and 25,117 CPU s of user time (106 s of system time).  Both
configurations ended in SIGNOFF PASS: the spec check of delmix.toml met
11 of 11 items in 4,081 s, its four planted faults were caught in
2,422 s, and rx_path.toml passed its drc, lvs, pex, spec and fault checks.
pytest passed 323 tests in 114 s.  ``make reference`` right after read
15.5 CPU s, 0.386 ms an accepted point.  ``make cpu
RUN=/tmp/ci2/delmix/build/signoff`` gave these cancel counts.

.. list-table::
   :header-rows: 1

   * - Run
     - Transients
     - Accepted time points
     - CPU s
   * - tt, sample 1, sample 2
     - 5, 5, 5
     - 116,005, 116,526, 117,021
     - 1,864, 2,055, 2,014
   * - ss, sample 1, sample 2
     - 5, 5, 5
     - 119,617, 120,372, 121,104
     - 1,930, 2,132, 2,102
   * - ff, sample 1, sample 2
     - 6, 6, 5
     - 137,680, 155,051, 116,208
     - 2,001, 2,508, 1,999
   * - the agreement fault (vcm_divider_tap) at tt
     - 6
     - 152,995
     - 2,389

The nine runs took 1,119,584 points, 124,398 on average, against
1,951,397 in the CI of commit f82e721, and none made a compression
transient.  ff made a third replica run, and ff sample 1 a correction run.
The seven gain runs took 13,528 to 15,598 points and 205 to 287 CPU s.
The fault's cancel run is the last run of the faults and runs alone,
which is most of their 2,422 s.

The budget is still not met: the cancel runs average 124,398 points
against 90,000, and two are above 130,000.  On two cores the counts of
this run at the cost per point of the faster machine (about 5.4 ms a
cancel point in the CI of commit 56db36e, where the reference read
0.23 ms) come to about 6,900 CPU s of cancel runs and about 2,000 CPU s
of the rest, so about 75 to 90 minutes of wall time: an estimate from the
counts, not a timed two-core run, which was not made.

CPU time of the benches
=======================

CI runs every bench of both configurations at every corner, so the CPU
time of the benches sets whether a machine of 2 cores can finish CI within
its 120 minutes.  The plan gives CI 180 CPU-minutes in all.  Each ngspice
run ends with ``rusage time``, so its log holds the analysis time of the
run, and ``make cpu`` sums them per bench from the last sign-off's logs.
The cancel bench also prints its own CPU seconds (cpu_s).

Single runs
-----------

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
       averaged (now)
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

The CI run
----------

A fresh clone of commit 49bb387 ran ``bash .ci/run`` with an empty HOME on
this machine of eight cores, with one or two other simulations beside it
for its first 35 minutes.  The table gives ngspice's analysis time summed
per bench from the sign-off's logs (``python3 -m delmix.cpu
build/signoff/delmix``), read 77 minutes into the run, when every bench of
delmix.toml had finished and its planted faults were running.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds in all
     - Longest run (s)
   * - cancel (49 transients of 9 runs)
     - 9
     - 23,580
     - 1,051 (one full-level transient)
   * - gain
     - 7
     - 3,832
     - 622
   * - stability
     - 6
     - 136
     - 45
   * - startup
     - 6
     - 131
     - 23
   * - nf
     - 6
     - 6
     - 2

A cancel run took 2,214 to 3,376 CPU seconds (the bench's own cpu_s):
five or six low-level transients of about 250 CPU seconds on the extracted
path and one or two full-level ones of about 1,000.  The benches of
delmix.toml alone took about 460 CPU-minutes, so CI takes far more than
its 180 CPU-minutes, and a machine of 2 cores would not finish it within
120 minutes.  The budget is on the pending list.

The whole run (``time make test``) took 82 minutes 45 seconds of wall time
and 467 CPU-minutes of user time: pytest, the layout, delmix.toml with its
three planted faults (270 s of wall time), and rx_path.toml with its drc,
lvs, pex, stability and planted fault (about 4 minutes).

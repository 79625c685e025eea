CPU time of the benches
=======================

Each ngspice run ends with ``rusage time``, so its log holds the analysis
time of the run, and ``make cpu`` sums them per bench from the last
sign-off's logs.  The figures below are one thread each, read from the
``signoff sim`` runs of every bench at every corner on the final cells
(schematic), with up to eight other simulations sharing the eight cores, so
they are upper bounds for an idle core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - CPU seconds a run
     - Runs that gave the figure
   * - gain
     - 7
     - 350 to 760
     - tt -40 C, tt 85 C, ss 85 C
   * - nf
     - 6
     - 3 to 6
     - all six
   * - stability
     - 6
     - 30 to 170
     - all six
   * - startup
     - 6
     - 15 to 32
     - all six
   * - cancel
     - 9
     - about 1300, five transients of 200 to 410 s
     - ff, no mismatch sample
   * - planted faults
     - 18 (startup and stability at every corner)
     - as their benches
     - not timed

The nine cancel runs dominate, at about 3.5 CPU hours in all, then the gain
runs at about an hour.  On eight cores the whole sign-off takes about 40 to
60 minutes, of which the longest single cancel run is about 25 minutes.  A
cancel run may take up to 100 minutes under load before the sign-off calls
it a time-out.
